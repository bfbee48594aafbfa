Design review
=============

This table keeps the faults found in the plan, by the first review (R1 to R10),
by our own runs (P1 to P18), by the second review (S1 and S2) and by the review
of the release-1 measurements (T1 to T5 and M1 to M4 so far), with the fix and
the test or run that covers each. Where that test is not built yet, the row names
the part that will carry it, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - An island's met1 rails sit on the row edge, so a kit row above or beside
       an LLCR island ties VVDD to VDD, and a tap with true met1 rails would
       short every island from inside.
     - high
     - icdr_tap_aon passes the row's rails through and ties only the wells to
       its met2 VDD and VSS. Drawn islands stop their rails at their edges. In
       the block each island is whole rows with an empty row above and below,
       1 um of empty row at each end, no followpins across the halo, and one
       switch per row.
     - The tap part: lvs of icdr_tap_aon matches a schematic whose VPWR and
       VGND rails connect to nothing, with the wells on VDD and VSS (0
       devices, 4 ports), and drc passes, in the signoff 1.6c run of `make`
       on 2026-12-19. A rail that touched a well tie would join two ports and
       fail that lvs. The block part: signoff's routed check of block/
       (doc/block.rst) passed lvs with 294 devices matched, with llcr_vvdd,
       llcr_vvss, cr_vvss and foot_vvss as nets of their own, and Magic's
       and KLayout's drc, in ``signoff run signoff/icdrowse.toml`` (signoff
       1.6c, 2026-12-20). block/defcheck.tcl holds the DEF to the halo rules
       in every ``make block`` (tests/block.test, 34 cases), and
       ``make block-look`` on 2026-12-20 extracted the block's LLCR island
       from its GDS with its four supply ports apart and gave a sleep
       operating point at tt of 0.2046 pA against 0.2045 pA on the
       cell-level island, with VVDD at 0.675 V (tests/look.test, 19
       cases).
   * - R2
     - ngspice starts the latch at its symmetric DC solution, where crowbar
       current through the diode-connected footer lifts V_cr to 0.5 to 0.65 V.
     - high
     - Every operating point sets .nodeset on both latch nodes from the
       transient, and a solution with the two nodes within 80% of each other is
       an error. Since T3, an operating point that ends a hold and meets where
       the hold's end keeps the bit apart puts its latch nodes into
       settle_mv, which the locked rows settle_* judge, instead of stopping
       the walk.
     - The mode walk (benches/walk.tcl) on each extracted island at tt and
       ss, stored 0 and stored 1, in the spec run of 2026-12-20 (``signoff run signoff/icdrowse.toml --only spec,goals``, signoff 1.6c, doc/release1.rst). Every operating point's V_cr and
       sleep rails agreed with the transient within 0.5 mV (LLCR at tt
       0.22356 against 0.22309 V), with latch ratios near 1e-7 in active and
       drowsy. tests/walk.test walk-latch-1 and 2 cover the 80% rule, and
       walk-standin-1 and 2 run a drowsy operating point on the schematic
       stand-in that lands on the symmetric solution from mid-rail and is
       refused, and keeps the bit from a held start.
   * - R3
     - A three-site NAND2 with lvt nfets breaks lvtn.9 beside kit cells, and
       neither the kit's KLayout deck nor Magic checks it at abutment.
     - high
     - The template holds the grown lvtn of every lvt gate 0.38 um from a kit
       neighbour's hvtp, and layout/lvtn9.py measures lvtn to hvtp on the
       abutment array. Once P1 holds the lvtn off the rail, three sites cannot
       fit two lvt gates of the 0.42 um minimum width, so icdr_nand2_1 takes
       four sites.
     - signoff drc and abutment on icdr_nand2_1 against three kit cells in
       every flip, and ``make lvtn9`` on that array (0.4787 um in the signoff
       1.6c run of 2026-12-19, equal to the hand figure hypot(0.435, 0.20)
       for the lvtn corner of icdr_inv_1). tests/template.test
       (template-lvtn-1 to 3) and tests/lvtn9.test cover the two checks.
   * - R4
     - A one-row island 39 to 50 um long leaves its middle more than 15 um from
       a tap, and in two flipped rows one switch leaves a rail floating.
     - high
     - Islands are one row with icdr_tap_aon at most 28 um apart, and every
       island row in the block has its own switch. The drawn LLCR switch is
       40 sites (18.4 um), so it fits between two taps.
     - signoff drc (Magic's full rules and the kit's KLayout deck) and lvs
       pass on icdr_isl_llcr, icdr_isl_cr and icdr_isl_foot in the run
       ``signoff run signoff/icdrowse.toml --only drc,lvs,pex,lef,original``
       (signoff 1.6c, 2026-12-19). Their taps lie at most 26.68 um apart
       (doc/islands.rst), and the drawing script refuses more than 28 um
       (tests/island.test, island-taps-1 to 5). In the routed block
       (doc/block.rst) each island is one row with its own switch, and the
       rail procedures and block/defcheck.tcl refuse an island row with no
       switch or two (tests/block.test, block-nets-2 and 3, block-def-6).
   * - R5
     - The old walk had no sleep-to-active change, and its wake threshold could
       be missed when V_cr sits at its floor.
     - high
     - The walk is active, drowsy, active, sleep, active, sleep, drowsy,
       active. Wake ends when VVSS has fallen 90% of its excursion, VVDD is
       above 90% of VDD and the latch nodes are within 10% of the rails.
     - The walk's wake_sleep decks start from the end of a 1 s sleep hold
       and change to active; the spec run of 2026-12-20 (``signoff run signoff/icdrowse.toml --only spec,goals``, signoff 1.6c, doc/release1.rst) gave wake_sleep_ns of 0.227 to 0.428 ns on
       the three islands at tt and ss (rows wake_sleep_llcr, _cr, _foot, all
       met). Wake is read against chip-side VSS, because the package's
       ringing otherwise read as a 15 ns wake; tests/walk.test walk-wake-1
       to 9 cover the thresholds.
   * - R6
     - No island produced the rated case of four gates switching together into
       10 fF, so the rail-bump and delay-penalty rows had no stimulus.
     - medium
     - Each island holds a group of four NAND2 with a shared input and outputs
       on ports, loaded with 10 fF each. The 16-stage enable bump is its own
       figure.
     - drop_pct (3.22 to 3.38%), delay_penalty_pct (7.17 to 8.74%) and
       enable_bump_mv (151 to 172 mV) on every extracted island at tt and ss,
       in the spec run of 2026-12-20 (``signoff run signoff/icdrowse.toml --only spec,goals``, signoff 1.6c, doc/release1.rst). tests/walk.test walk-bump-1 to 3 and walk-delay-1 to 3 take
       the worse side and edge in both orders.
   * - R7
     - The walk's run time was understated, and CI had no two-core budget.
     - medium
     - Each hold is its own deck, run side by side. CI on 8 cores stays under
       40 minutes so that 2 cores stay inside the hard limit.
     - .ci/run prints the wall time of each stage, and each walk prints its
       own (walk_wall_s). The two-core run is recorded (T2): ``.ci/run`` on
       a clean clone of commit 6873f1d with an empty HOME under
       ``taskset -c 0,1`` took 2952 s on 2026-12-20 (doc/release1.rst, CI
       budget).
   * - R8
     - Absolute sleep-current limits hang on a leakage figure that the kit's
       Liberty and the combined models put a factor of 60 apart.
     - medium
     - The rows are ratios: sleep current at most 0.1 of the island's active
       leakage, and the VG driver's off current at most 0.1 of NST's drowsy
       current (rows sleep_ratio and driver_ratio in
       signoff/icdrowse.limits.toml).
     - The characteriser's leakage of icdr_inv_1 equals signoff's own figure
       at gmin 1e-15 in both states at tt and ss (1.996 and 229.1 pW at tt,
       13.95 and 1580 pW at ss, with the pfet at W 0.675; signoff 1.6c arcs
       check in ``make`` on 2026-12-19, section Against sign-off of
       Characterisation), and
       tests/crosscheck.test (leakage-1 to 3) holds the tt figures against
       the single off devices and gmin 1e-18. The ratio rows are met on
       every island at tt and ss in the spec run of 2026-12-20 (``signoff run signoff/icdrowse.toml --only spec,goals``, signoff 1.6c, doc/release1.rst): sleep_ratio at most 0.0893 (CR
       at ss), driver_ratio at most 0.0030. The island leakages agree within
       1% at gmin 1e-18 and 1e-20.
   * - R9
     - Gated Liberty scaled by cell count adds about 45% to each fall, where a
       ring stage switching alone sees about 2.5%.
     - medium, release 2
     - Gated cells are characterised through the extracted switch with the
       island's whole rail capacitance, one stage at a time.
     - The chain benches chain_llcr, chain_cr and chain_foot on the RC
       islands met gated_chain_* at tt and ss in ``signoff run`` of the CI
       run of commit e5ef6f9 (2026-12-20): 6.4 to 6.5% at tt and 8.4% at
       ss, with the switch's cost 15.1 to 15.2 ps on the LLCR chain at tt
       (doc/characterisation.rst, Gated libraries).
   * - R10
     - A rail strap in the layout alone gives no extracted netlist, so the
       leakage goal cannot catch it, and at ss the LLCR and CR leakages are
       equal.
     - medium
     - Each strap is planted twice: in the layout alone, failing lvs, and in
       layout and schematic, failing the LLCR over CR goal at tt. That fix
       could not work, because a goal is no item that a fault can name, and
       T3 replaced it: the straps in layout and schematic now fail the locked
       row sleep_ratio_llcr_tt.
     - The faults check of the whole ``signoff run signoff/icdrowse.toml``
       (signoff 1.6c, 2026-12-20) caught all four: vvdd_strap_layout and
       vvss_strap_layout by lvs:icdr_isl_llcr, vvdd_strap_both and
       vvss_strap_both by sleep_ratio_llcr_tt (0.0102 and 0.0298 against
       at most 0.005; doc/release1.rst, Planted faults).
   * - P1
     - The plan's lvtn band from y 0 over the lvt gates touches the rail. A
       flipped row meets it at every site offset, and two of our cells placed
       diagonally touch at one corner. The signoff abutment run reported
       lvtn.1a and lvtn.2 for both the inset band and a full-width one.
     - high
     - No lvtn band. The template refuses an lvt gate whose grown lvtn comes
       within 0.19 um of a rail (half of the lvtn spacing), so the nfet
       diffusion of icdr_inv_1 and icdr_nand2_1 starts at y 0.37.
     - signoff abutment on icdr_inv_1 and icdr_nand2_1 (34 side-by-side
       junctions in 7 rows, no violation, signoff 1.6c run of 2026-12-19), and
       template-lvtn-4 in tests/template.test.
   * - P2
     - Every kit cell carries hvtp from y 1.25 to its top edge, and our logic
       cells carried none. With icdr_tap_aon as the library's tap, the
       abutment array placed kit cells diagonally across our cells, and two
       kit hvtp bands met at one corner point (hvtp.1 and hvtp.2, 6 to 8
       violations). hvtp squares in our cells' top corners then failed
       against a flipped row at other site offsets.
     - high
     - Every cell carries hvtp to its top edge across its full width. Cells
       with hvt pfets or none (switches, tap) take the kit's band from y 1.25.
       The logic cells take a 0.38 um band (hvtp's least width) and their
       standard-Vt pfets shrink from W 1.0 to 0.675 um, so that the gates
       keep 0.18 um below it (hvtp.4); the template refuses an hvtp hint
       nearer a standard-Vt gate. The NAND2's rise delay at 50 ps and 20 fF
       went from 144 to 196 ps at tt, near the kit nand2_1's 193 ps.
     - signoff abutment on every row cell with icdr_tap_aon as the tap, no
       violation, in the signoff 1.6c run of `make` on 2026-12-19, and
       template-hvtp-1 to -3 in tests/template.test.
   * - S1
     - The sense gate puts the drowsy VVSS straight onto ABUS. About 1 nA of
       island leakage holds V_cr at 0.3 V, while a 10 MOhm meter draws 30 nA at
       0.3 V, so the reading collapses and pad leakage moves it further. A
       bench with an unloaded ABUS would still read 0.3 V. The operating point
       below gave 0.304 V unloaded and 10.0 mV with the meter.
     - high
     - icdr_vsense_1 must place a buffer with a transistor-gate input between
       the sensed rail and the pad, over the ranges of both rails, and its
       bench must read V_cr with the meter resistance, pad leakage and bus
       capacitance attached.
     - Not built (pending row review:sense_meter_load). icdr_vsense_1 and its
       bench, release 3.
   * - S2
     - The plan judged ground bounce on the sleep-to-drowsy change alone, where
       the CR footer is a weak diode. On sleep to active the fully-on footer
       dumps the same floated VVSS, and LLCR adds the header's step, so the
       worst bounce can pass unjudged. Read in the specification table; not
       simulated yet.
     - medium
     - bounce_mv is the worst deviation of chip-side VDD and VSS over every
       mode change of the walk, sleep to active included, judged against
       90 mV. The sleep-to-drowsy figure is recorded beside it
       (bounce_sleep_drowsy rows).
     - The mode walk with the package model on each island at tt and ss, in
       the spec run of 2026-12-20 (``signoff run signoff/icdrowse.toml --only spec,goals``, signoff 1.6c, doc/release1.rst). The worst bounce of every island is on sleep to active (LLCR
       32.7 mV at tt, against 26.8 mV on sleep to drowsy), so the finding
       held.
   * - T3
     - Three planted faults end in errors, and a goal cannot be a fault's
       target. With PT deleted, VG has no DC path in drowsy, so the walk's
       op-against-transient check stops the run; with VVSS strapped, the
       wake measurement stops. signoff counts only a passing item turned
       failing, and a crash is no catch.
     - high
     - The walk prints settle_mv, the largest difference between an
       operating point and its transient's end, instead of stopping, and the
       locked rows settle_* bound it at 5 mV. A VVSS that stays within 1 mV
       of its level after a wake counts as settled. The strap faults name
       the locked row sleep_ratio_llcr_tt (at most 0.005).
     - The faults check of the whole ``signoff run signoff/icdrowse.toml``
       (signoff 1.6c, 2026-12-20): pt_deleted_llcr and pt_deleted_cr caught
       by vcr_llcr and vcr_cr, the four straps as in R10; the clean islands
       met settle_* (2.00 mV at most, LLCR at tt) in the same run.
       tests/walk.test walk-settle-1 to 3 and walk-wake-7, 10 to 12.
   * - P3
     - A cell's drawing script was no prerequisite of its view in the
       Makefile (a second pattern rule with no recipe only named it), so
       with build/views in place an edited script redrew nothing. A copy of
       the project with PT deleted kept its old .mag after
       ``make update-views``.
     - medium
     - The one pattern rule for views names the cell's script.
     - ``make update-views`` redrew icdr_llcr_sw_4 and both PT faults were
       caught, in the run of T3.
   * - P4
     - A strap in layout and schematic still gave no netlist. signoff's
       extraction refused the island, "the ports VSS and VVSS are shorted",
       with the strap in the CDL as well, since a CDL cannot join two ports
       without a device.
     - medium
     - The strap's middle, 0.26 by 0.12 um of met1, carries the kit's met1
       resistor marker, so that Magic extracts it as
       sky130_fd_pr__res_generic_m1 and the CDL names the same resistor; the
       layout-alone straps are the same shapes without the marker.
     - vvdd_strap_both and vvss_strap_both extracted, matched and were
       caught in the run of T3. Once the islands were extracted with
       resistance, Magic's resistance extraction (extresist, Magic 8.3.629)
       stopped with a segmentation fault on the met1 resistor, and as well
       on a li1 or met2 one in a two-port test cell, but not on a poly
       resistor (sky130_fd_pr__res_generic_po). The layout-and-schematic
       straps are now a poly resistor, 0.33 by 0.7 um, beside the row over
       tap XT1, between the rail and the tap's met2 supply strip.
   * - P5
     - With PT deleted, the walk first stopped not on the op-against-transient
       check but on the 80% latch rule: a drowsy operating point whose VG
       only the driver's leakage sets met on the latch while its hold kept
       the bit (CR island at tt, ``signoff sim`` of walk_cr on 2026-12-20).
     - high
     - An operating point that ends a hold and disagrees with the hold's end
       on the latch, one meeting and the other apart, puts Q and QB into
       settle_mv. The operating points with no hold before them still stop
       the walk on the 80% rule. Where both looks meet, the drowsy bit does
       not read back: retain0 and retain1 need the nodes at the hold's end
       more than 80% apart as well as either side of the rails' middle.
     - tests/walk.test walk-latch-3 and 4 and walk-retain-3; in the run of T3 the latch set
       settle_mv under pt_deleted_llcr (1239 mV at tt).
   * - P6
     - With VVDD strapped in layout and schematic, the walk stopped on its
       gmin look: the sleep reading moved 4.03% from gmin 1e-18 to 1e-20,
       with VVSS floating at 1.595 V (``signoff sim`` of walk_llcr at tt on
       2026-12-20).
     - medium
     - The walk prints gmin_off_pct, the largest such change, and the
       project's rows gmin_llcr, gmin_cr and gmin_foot in
       signoff/icdrowse.toml bound it at 1%, the walk's old tolerance.
     - tests/walk.test walk-gmin-1 to 3; in the run of T3 the clean islands
       gave at most 0.107% and vvdd_strap_both 4.03%.

   * - M1
     - A sleep reading that does not balance. On the LLCR island at tt the
       0 V source on VDD read 0.2464 pA where the devices add up to
       0.2055 pA, the same at gmin 1e-18 and 1e-20, so the gmin look
       compared a number with itself; sleep_leak_pa was 13 to 14% high.
     - high
     - A source's current is read to the solver's tolerance on the voltages
       beside it, which is fine only near ground. The walk reads the sleep
       current from VDD in a read deck that moves ground from the board's
       VSS to its VDD in a transient, the whole circuit riding on one
       source, and reads the currents that leave by VSS in the op before
       the move. It prints kcl_off_pct, the largest difference of the two
       at any op whose leakage it reads, and the project's rows kcl_llcr,
       kcl_cr and kcl_foot bound it at 1%. In drowsy and active, where the
       currents are tens of pA or more, the op with ground on VSS balanced
       within 0.05% (the run named in doc/release1.rst). An op with ground
       on VDD from the start fell onto the latch's metastable point, so the
       read deck starts from every node of the sleep op it reads again.
     - tests/walk.test walk-kcl-1 to 4 (walk-kcl-3 is the reading above,
       20.1% apart) and walk-leakage-1 and 2; kcl_off_pct of every walk in
       the run named in doc/release1.rst.
   * - M2
     - The VG driver is left out of the sleep leakage: its pull-up stack
       leaks 0.083 pA at tt in sleep, 40% of the LLCR island's own current.
     - medium
     - sleep_leak_pa and active_leak_pa are the current from true VDD into
       the island, the well diode and the driver's pull-up, printed with
       their parts (sleep0_island_pa, sleep0_driver_pa, sleep0_well_pa).
     - tests/walk.test walk-leakage-1 and 2 and walk-standin-8; the walk's
       figures in doc/release1.rst.
   * - M3
     - No n-well to substrate diode in the extraction: about 11 pA (LLCR)
       and 9 pA (CR) at ss.
     - medium
     - The walk reads the n-well's area and perimeter from the island's
       .mag and its cells', puts the kit's sky130_fd_pr__model__parasitic__diode_ps2nw
       (from libs.tech/ngspice, with the corner's parameters; the combined
       models lack it) from VSS to VDD, and refuses an island with a pfet
       body off VDD. Magic's extraction with the kit's technology file
       extracts no well diode for any cell; we take that as the kit's
       choice, not a fault of signoff, so no 'tool:' row stands for it.
     - tests/walk.test walk-well-1 (99.5421 um2 and 127.25 um, the hand
       figure of the LLCR island), walk-well-2 (a tap left out misses it),
       walk-well-3 to 5 and walk-devices-2.
   * - M4
     - driver_ratio's denominator was the island's whole current into true
       VSS in drowsy, not NST's (NST's channel was 90.7% of it at ss).
     - low
     - nst_*_drowsy_pa is now the sum of the channel currents (ngspice's id)
       of NST's fingers, which the walk finds in the netlist as the
       nfet_01v8 with its gate on VG between VVSS and VSS; the island's
       whole current is printed as island_vss_*_drowsy_pa.
     - tests/walk.test walk-devices-1 and 2 and walk-standin-8; the figures
       in doc/release1.rst.
   * - T2
     - The two-core CI budget breaks once the islands go RC: an RC
       switching deck took 164 s against 27 s C-only.
     - high
     - The islands are extracted RC. The rated load and the wakes from
       sleep run on the full RC netlist; every other deck on a netlist that
       the walk reduces from it by merging each net's pieces, compared with
       the full one at tt (rows reduced_*). ngspice's KLU solver halves the
       full netlist's time. A hold caps its step at 1/1000 of its length
       and the sleep hold's fine steps end at 20 ms, each checked against
       the old setting. The budget and the recorded runs are in
       doc/release1.rst, CI budget.
     - the recorded ``.ci/run`` under two cores: 2952 s, 49.2 minutes, on a
       clean clone of commit 6873f1d on 2026-12-20, every planted fault
       caught (doc/release1.rst, CI budget)
   * - P7
     - tests/walk.test read a row's limit with a regular expression whose
       first quantifier was non-greedy, which in Tcl makes the whole
       expression non-greedy, so a limit of 0.2 read as 0. The rows it had
       read so far (5 and 1) were whole numbers and came out right.
     - low
     - The expression ends the value at its newline.
     - tests/walk.test walk-compare-2, whose rows include fractions.
   * - P8
     - From sleep the wake took 6.0% longer on the full RC netlist than on
       the reduced one (CR island at tt, 0.306 against 0.288 ns; 6.1% on
       the footer-only island), past the 5% row on the reduced wakes.
     - medium
     - The wakes from sleep, where the whole rail discharges through its
       wiring, run on the full netlist; the wakes from drowsy stay on the
       reduced one and are compared at tt (2.9% LLCR, 4.5% CR in the run
       named in doc/release1.rst).
     - rows reduced_wake_llcr and reduced_wake_cr in the run named in
       doc/release1.rst.
   * - P9
     - A step cap twice as long moved the delay penalty by 1.2 points and a
       wake by 3%; the rated load's figures depend on the cap, not only on
       ngspice's own step control.
     - medium
     - Wakes and the rated load keep 1/10000 of their length; a cap half
       as long moved them by at most 0.014 points and 2.5%. The ideal-rail
       deck ends after the group's two edges with the same cap.
     - the comparison runs named in benches/walk.tcl's timing comment.
   * - P10
     - On the full RC netlist the sleep current from VDD could not be read
       closer than 0.7 to 1.5% of the current out (LLCR island at tt), by
       an op with ground on VDD or by moving ground, where the reduced
       netlist read within 0.2%.
     - low
     - The reduced and full netlists' sleep currents are compared on the
       current out by VSS, read near ground on both.
     - row reduced_leak_* in the run named in doc/release1.rst.
   * - T5
     - Drowsy noise margins measured on held rails. Near a unity-gain point
       the stage draws microamperes and the diode-connected NST lets VVSS
       rise with it, so a curve with VVSS held at V_cr misstates the margins
       set beside the paper's Table 3. A decomposition of the sleep current
       that leaves out the VG driver misses its closure by about 29%.
     - medium
     - The walk sweeps CI of the chain's first stage (icdr_nand2_1 with B
       high) from VVSS to VVDD on the drowsy island with its switch in
       place, again with both rails held at that sweep's operating point,
       and in active, and reads NML and NMH at the unity-gain points
       (doc/release1.rst, Noise margins). It takes the sleep current apart
       into the model currents of every device of the island and of the
       VG driver's two stacks, and the well diode, where the current enters
       from VDD and where it leaves by VSS; the project's rows parts_llcr,
       parts_cr and parts_foot hold each side within 2% of the current the
       walk reads there. On the LLCR island at tt held rails read NMH
       699 mV where the switch in place gives 561 mV, and the driver's
       pull-up is 28.8% of the sleep current.
     - nml_drowsy_mv and nmh_drowsy_mv of walk_llcr and walk_cr at tt and ss
       (rows nml_drowsy_* and nmh_drowsy_*) and rows parts_* in the
       ``signoff run signoff/icdrowse.toml`` of commit b7422c8 on
       2026-12-20 (doc/release1.rst, Against the reference paper), where
       every spec row that passed before still passed;
       tests/walkcheck.test walkcheck-margins-1 and 2 (the margins from
       ngspice's small-signal gain, LLCR at tt),
       tests/margins.test, and tests/parts.test, whose parts-model-1 holds
       the branch table to the terminal currents of kit devices.
   * - P11
     - A DC sweep of the chain's first stage in drowsy, with the latch left
       to itself, jumped onto the latch's metastable solution (Q and QB at
       1.17 V) once VVSS had risen to 0.44 V, about CI = 0.97 V on the LLCR
       island at tt, and the curve beyond it was a mix of two states.
     - medium
     - The sweeps hold the latch at stored 0 through the bench's write
       switches, which tie each node to its own rail through 1 kOhm and so
       carry no current while the latch agrees.
     - the margins decks of the walk, in the run of commit b7422c8 named in
       doc/release1.rst, which read both unity-gain points of every curve
       at both corners.
   * - P12
     - At ngspice's default reltol of 1e-3 the stage's output near VDD moved
       by up to 1.8 mV from one sweep point to the next, so slopes from
       2 mV steps were noisy by more than 1 and VIL moved by 14 mV between
       steps of 2 and 4 mV.
     - medium
     - The sweeps run at reltol 1e-5 and vntol 1e-9; steps of 2, 6 and
       10 mV then gave VIL within 0.9 mV of each other. At reltol 1e-7 the
       sweep stopped on failed gmin steps.
     - the comparison runs named in benches/walk/margins.tcl.
   * - P13
     - ngspice 45 stopped with a segmentation fault in its tf analysis on
       the island's deck, with KLU and with its default solver.
     - low
     - The second method of the noise margins takes the stage's gain from
       an ac analysis at each input instead.
     - tests/walkcheck.test walkcheck-margins-1.
   * - P14
     - Two planted faults crashed the walk once it read margins and parts.
       With PT deleted at ss the stage's gain in drowsy stayed under 1
       (0.75), so the margins reader found no unity-gain point; the strap
       faults' poly resistor was a kit device of no role the parts knew.
       A crash is no catch.
     - high
     - A stage whose steepest gain stays under 1 has no noise margin to
       read: the walk prints its gain (stage_gain, the least of the three
       curves') and no margins, and the project's rows stage_gain_llcr and
       stage_gain_cr ask for at least 1. A kit resistor is one branch of
       the parts, counted as a part of its own.
     - the faults check of the run of commit b7422c8 named in
       doc/release1.rst, which caught all six faults; before it,
       one-off walks on patched copies of the project on 2026-12-20, of
       the PT faults at tt and ss and of the strap faults at tt, their
       corners in the faults check, all finished and failed vcr and
       sleep_ratio_llcr_tt as before; tests/parts.test parts-read-5.
   * - P15
     - ngspice reports a BSIM4 device's channel current in the model's own
       orientation, which swaps drain and source where the n-type vds is
       negative. Read with the netlist's orientation, PST's fingers, drawn
       half one way and half the other, cancelled to 1e-18 pA on the LLCR
       island and the parts missed their closure by 57%.
     - medium
     - The walk prints each FET's vds with its currents and turns the
       channel and impact-ionisation branches round where it is negative;
       the junction, GIDL and gate currents keep their terminals.
     - tests/parts.test parts-model-1 (an nfet and a pfet each way, against
       sense sources on every terminal) and parts-read-2.
   * - P16
     - In drowsy with the switch in place the island has two DC solutions
       over a few millivolts of the stage's input near 1.17 V (LLCR island
       at tt): where the chain's later stages flip together, VVSS falls
       back by 20 mV and the stage's output snaps from 1.18 to 0.91 V
       within one 5 mV step of the sweep. ac operating points across that
       step landed on either solution, with gains of -14 and -0.3 side by
       side. The sweep's steepest slope there, 53.8, is that snap, not a
       gain.
     - low
     - The noise margins are read at the outermost unity-gain points,
       which lie outside the snap, and the small-signal method found the
       same points. stage_gain, the least of the three curves' steepest
       slopes, is set by a smooth curve (active, 14.76 at tt), against
       whose mean ac gain it agrees within 0.01%; the drowsy figure is
       printed as margins_drowsy_steepest and judged by nothing.
     - tests/walkcheck.test walkcheck-gain-1 and 2; walkcheck-gain-3, the
       drowsy slope against its mean ac gain (53.8 against 9.9), stands in
       tests/misses.
   * - T1
     - A stage switching alone costs a few percent on the switch, less than
       interpolation error at some points, so the ideal-rail library meets the
       10% chain row as well as the gated one, and rise and fall errors of
       opposite sign cancel along a path.
     - high
     - Each chain bench also simulates the chain with the virtual rails held
       and prints cost_error_pct, OpenSTA's gated less ideal delay against
       the simulated island less ideal-rail delay, which gated_cost_* bound
       at 30%. The planted fault gated_llcr_ideal_rails characterises the
       LLCR library on ideal rails.
     - In the CI run of commit e5ef6f9 (2026-12-20) gated_cost_* read 1.2%
       and 3.6% on the LLCR chain and 11.5 to 13.5% on the CR and footer
       chains, and signoff's faults check caught gated_llcr_ideal_rails by
       gated_cost_llcr, 99.97% at tt against at most 30.
   * - T4
     - signoff never judges the gated libraries, because the corners list
       only the ideal-rail library, so a table 8% off at a grid point would
       ship.
     - medium
     - Each gated library has a configuration of its own
       (signoff/icdrowse_llcr.toml and its twins, kind models) whose corners
       list it, with the extracted switch in ``spice.include`` and the switch
       and rail capacitance in the cells' ``fixture``, the virtual rails open
       by ``bias``. CI runs them whole. Their rebuilt check stays open in CI,
       which does not characterise the gated libraries (signoff/pending).
     - ``signoff run`` of each gated configuration on 2026-12-20 passed
       logic (8 items), liberty (22) and arcs (70), the closest arcs item
       4.9% short (the inverter's fall at ss between points on the LLCR
       library); CI runs them in ``make signoff``.
   * - P17
     - The library was characterised on the cells' C-only netlists, while
       the islands are extracted with their wiring resistance. The ideal-rail
       Liberty timed the LLCR island's chain on ideal rails at 0.733 ns
       against 0.836 ns simulated at tt (12%), and the gated library would
       have missed gated_chain_* the same way.
     - high
     - icdr_inv_1 and icdr_nand2_1 are extracted with ``parasitics = "rc"``
       and characterised on those netlists, which signoff's arcs simulate
       too. A chain of the lone cells' RC netlists took 0.808 ns. The
       walkcheck tests that set the walk's reduced netlist, which has no
       wiring resistance, against the Liberty now miss by 9 to 12% and stand
       in tests/misses.
     - The chain benches in the CI run of commit e5ef6f9: the ideal-rail
       library within 6.6% of the chain on ideal rails at tt and 8.5% at ss.
   * - P18
     - The walk's figures were given without the input state that held
       them, and V_cr and the wakes move with it.
     - low
     - The walk's bench table names the state; Results says its figures
       hold for it alone.
     - None: documents only.

Runs
----

S1 was shown by two operating points in ngspice-45 at tt and 25 C with the
kit's combined models, on 2026-12-19. The footer is an 8 um nfet_01v8 wired
as the drowsy diode, and an ideal 1 nA source stands in for the island's
leakage, which overstates the holding current as VVSS falls::

    sense load on drowsy VVSS
    .lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
    .temp 25
    .option gmin=1e-18
    xnst vvss vvss 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15
    ileak 0 vvss 1n
    rmeter vvss 0 {rm}
    .param rm=1e15
    .control
    op
    print v(vvss)
    alterparam rm=10e6
    reset
    op
    print v(vvss)
    .endc
    .end

The .lib path was written out in full for the run. It printed
v(vvss) = 0.3038 V with no meter and 0.0100 V with the 10 MOhm meter.
