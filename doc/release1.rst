Release-1 mode walk
===================

Release 1 is proven by walking each extracted island through its modes at
tt and ss with the package model on its true supplies. The walk is
benches/walk.tcl, a signoff command bench (walk_llcr, walk_cr and walk_foot
in signoff/icdrowse.toml), which runs on the netlist that signoff extracts
from each island (doc/islands.rst) and prints its figures as ``name = value``
lines for the specification rows of signoff/icdrowse.limits.toml.

The bench
---------

The walk is active, drowsy, active, sleep, active, sleep, drowsy, active.
Each mode change is its own ngspice deck, started from the operating point of
the mode before it, and four ngspice processes of one thread each run the
decks as soon as the decks they start from have ended. Both active-to-sleep
changes start from the same active operating point, so one sleep hold serves
both, and the sleep-to-active wake and the sleep-to-drowsy hold start from
its end. The walk runs once with the stored bit at 0 and once at 1. The bit
is written before each drowsy hold that starts from active and after the
change of each sleep-to-drowsy hold, through the bench's own switches on Q
and QB, which pull each node to the island's own rail and are released
before the hold. The bit reads back at the end of the hold when its node is
above the middle of the island's rails, its complement below, and the two
are not within 80% of each other taken from VVSS. The footer-only island has no drowsy mode, so its walk is
active, sleep, active, sleep, active, and it prints no drowsy figure.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Part
     - Value
   * - Netlists
     - signoff's RC extraction of the island (``parasitics = "rc"``) for the
       rated load and the wakes from sleep; for every other deck the same
       netlist with the pieces of each net merged, which the walk writes
       (every parasitic resistor shorted, a net named after its port or its
       least piece, capacitors summed between nets and dropped within one)
   * - Package, on true VDD and on true VSS
     - 217 mOhm and 8.18 nH in series from the board to the chip-side node,
       5.32 pF from that node to the board's ground
   * - VG driver
     - a clocked tri-state stage on the chip-side rails: two
       pfet_01v8_hvt W 2 um in series to VDD, two nfet_01v8 W 1 um in series
       to VSS; in drowsy both stacks are off
   * - Well diode
     - the kit's sky130_fd_pr__model__parasitic__diode_ps2nw (from
       libs.tech/ngspice, with the corner's parameters; the combined models
       lack it) from chip-side VSS to VDD, with the n-well's area and
       perimeter read from the island's .mag and its cells': 99.54 um2 and
       127.25 um (LLCR), 82.56 um2 and 106.09 um (CR), 81.82 um2 and
       105.17 um (footer-only)
   * - Mode inputs
     - ideal sources with 100 ps edges, 5 ns into each deck
   * - Holds
     - drowsy 100 us, sleep 1 s, wake 200 ns. Wakes and the rated load cap
       each step at 1/10000 of the deck's length, holds at 1/1000; the
       sleep hold takes a point every 10 us for its first 20 ms
   * - Rated load
     - the group of four switching together on GA with 10 fF on each of Y0
       to Y3, then EN rising with CI high, on the island; the group alone
       again with VVSS and VVDD held on ideal rails, in a deck that ends
       after its two edges with the same longest step
   * - Analysis
     - Gear integration, gmin 1e-18, ngspice's KLU solver, abstol 1e-15 at
       every operating point, ``optran 1 1 1 0 10u 0`` so that an operating
       point that does not converge fails instead of falling back on a
       transient

The drowsy hold is longer than the 50 us that the retention rows name. On
the extracted LLCR island at tt, VVSS was still 7.6 mV under its drowsy
operating point after 50 us, creeping up with a time constant of about
20 us, so the hold runs for 100 us and the bit is read at its end.

The step caps were each compared with a finer run on the decks of one
``signoff run --only spec`` of 2026-12-20 (the runs are named in the timing
comment of benches/walk.tcl). A cap twice as long moved a wake by 3% and the
delay penalty by 1.2 points, so wakes and the rated load keep 1/10000 of
their length, against which half that cap moved them by at most 2.5% and
0.014 points (LLCR and CR islands at tt). A hold capped at 1/1000 ended
within 0.08 mV and bounced within 0.002 mV of the same hold at 1/10000, and
a sleep hold with fine steps for 20 ms ended within 7 uV of one with fine
steps for 0.1 s (LLCR island at tt, CR island at ss). KLU gave the rated
load's table to nine digits in half the time of ngspice's default solver on
the RC netlist.

Every settled figure is taken twice. The operating point at the end of each
mode sets .nodeset on Q, QB, VVSS, VVDD and VG from the last values of the
transient before it. The largest difference between the two, over V_cr, the
sleep rails and VVDD in drowsy, is printed as settle_mv and judged by the
locked rows settle_llcr, settle_cr and settle_foot (at most 5 mV). The walk
does not stop on it, so that a walk under a planted fault finishes and fails
a row.

Where an operating point's latch nodes, taken from VVSS, lie within 80% of
each other and the transient's end keeps them apart, or the other way round,
its Q and QB count in settle_mv as well: that is the latch's metastable
solution (design review R2), or a mode whose true DC state is not the one
its transient reached. The operating points with no transient before them,
active leakage after a write and the start of the rated-load decks, still
stop the walk on the 80% rule. Where both looks agree that the nodes meet,
nothing enters settle_mv: in drowsy the lost bit fails retain0 or retain1,
which read the hold's end, and in sleep no row asks for the bit. Only the
CR and footer-only islands lose their bit in sleep (their latch nodes meet
at about 1.6 V at tt).

A failed simulation, an aborted analysis or a missing value stops the walk
with a non-zero exit, as does a bounce outside 0.5 to 1.6 times its
charge-sharing estimate.

Wake is measured from the mode change until VVSS has fallen by 90% of its
excursion, VVDD is above 90% of VDD and both latch nodes are within 10% of
the rails, all holding to the end of the deck, with every voltage taken from
chip-side VSS. A VVSS that ends within 1 mV of its level at the change never
left it and counts as settled throughout; one that rises by more stops the
walk. The package rings for tens of ns after a wake (15 mV on the LLCR
island at tt), and against the board's ground the first version of the walk
read that ringing as a wake of 15 ns.

Leakage and its reading
~~~~~~~~~~~~~~~~~~~~~~~

sleep_leak_pa and active_leak_pa are the whole current from true VDD into
the island, its well diode and the VG driver's pull-up stack, the circuit
that controls the island (design review M2). The walk prints their parts
as sleep0_island_pa, sleep0_driver_pa and sleep0_well_pa, and the same for
active and stored 1.

A source's current is read to the solver's tolerance on the voltages beside
it, which is fine only near ground (design review M1). With ground on the
board's VSS, the current from VDD of the sleeping LLCR island at tt read
13 to 14% high. So each sleep operating point is taken twice: once with
ground on the board's VSS, which gives the rails and the current out by VSS
and the driver's pull-down, and once in a read deck that starts from every
node of that op and moves ground to the board's VDD in a 1 us transient, in
which the whole circuit rides on one source, VREFERENCE. The current from
VDD is read at the end of that transient, at gmin 1e-18 and again at 1e-20.
An op with ground on VDD from the start fell onto the latch's metastable
point (design review P10 names what the full netlist allowed). In drowsy
and active the currents are tens of pA or more, and one op with ground on
VSS balanced them within 0.07%.

At every operating point whose leakage it reads, the walk compares the
current in from VDD with the current out by VSS and the pull-down, and
prints the largest difference as kcl_off_pct, which the project's rows
kcl_llcr, kcl_cr and kcl_foot bound at 1%. The largest change of a sleep
or active reading from gmin 1e-18 to 1e-20 is printed as gmin_off_pct and
judged by the rows gmin_llcr, gmin_cr and gmin_foot (at most 1%); with
ground moved, the reading now moves with gmin where before it was the same
number twice.

The extraction carries no n-well to substrate diode (design review M3).
The walk adds one from the layout, and refuses an island with a pfet body
off VDD, so that the wells are one diode from VDD to VSS. The kit's model
puts 11.0 pA on the LLCR island at ss and 0.0005 pA at tt. Magic extracts no
well diode for any cell with the kit's technology file; we take that as the
kit's choice, not a fault of signoff's extraction, and no 'tool:' row
stands for it.

driver_ratio is the VG driver's off current, the larger of its two stacks'
in drowsy, over NST's own drowsy current (design review M4):
nst_*_drowsy_pa is the sum of the channel currents (ngspice's id) of NST's
fingers, which the walk finds in the netlist as each nfet_01v8 with its
gate on VG between VVSS and VSS. The island's whole current into true VSS
is printed beside it as island_vss_*_drowsy_pa.

The reduced netlist
~~~~~~~~~~~~~~~~~~~

On the full RC netlist a deck took about five times as long as on the
reduced one (130 against 26 s for the rated load, before KLU). The rated
load runs on the full netlist at every corner. So do the wakes from sleep:
the whole rail then discharges through its wiring, and on the reduced
netlist the wake came out 6.0% short (CR island at tt, 0.288 against
0.306 ns; design review P8). Everything else runs on the reduced netlist. At
tt the walk runs the first drowsy op and wake on the full netlist as well,
and prints reduced_vcr_pct (V_cr), reduced_wake_pct (the wake from drowsy)
and reduced_leak_pct (the sleep current out by VSS), each the difference in
percent of the full netlist's figure, which the project's rows reduced_*
bound at 1%, 5% and 1%. The sleep currents are compared on the current out,
because on the full netlist the current from VDD could not be read closer
than 0.7 to 1.5% of it.

Results
-------

All figures below come from one run, ``signoff run signoff/icdrowse.toml
--only spec,goals`` (signoff 1.6c) on 2026-12-20, in which every row of the
specification was met at both corners. The six walks ran at once on 8 cores
beside other jobs.

.. list-table:: Specification rows
   :header-rows: 1
   :widths: 22 12 11 11 11 11 11 11

   * - Figure
     - Limit
     - LLCR tt
     - LLCR ss
     - CR tt
     - CR ss
     - foot tt
     - foot ss
   * - vcr_v (V)
     - 0.15 to 0.45
     - 0.2236
     - 0.2098
     - 0.2236
     - 0.2098
     -
     -
   * - vvdd_drop_mv (mV)
     - at most 10
     - 9.6e-6
     - 1.3e-4
     -
     -
     -
     -
   * - retain0, retain1
     - 1
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
     -
     -
   * - wake_drowsy_ns
     - at most 0.5
     - 0.169
     - 0.240
     - 0.165
     - 0.237
     -
     -
   * - wake_sleep_ns
     - at most 2
     - 0.227
     - 0.318
     - 0.288
     - 0.428
     - 0.283
     - 0.419
   * - drop_pct (% of VDD)
     - at most 10
     - 3.38
     - 3.22
     - 3.38
     - 3.22
     - 3.38
     - 3.22
   * - delay_penalty_pct
     - at most 10
     - 7.30
     - 8.74
     - 7.17
     - 8.62
     - 7.18
     - 8.63
   * - sleep_ratio
     - at most 0.1
     - 0.0016
     - 0.0720
     - 0.0095
     - 0.0893
     - 0.0092
     - 0.0879
   * - driver_ratio
     - at most 0.1
     - 0.0030
     - 0.00024
     - 0.0030
     - 0.00024
     -
     -
   * - bounce_mv
     - at most 90
     - 32.7
     - 19.6
     - 8.26
     - 6.66
     - 8.13
     - 6.56

.. list-table:: Recorded figures
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - LLCR tt
     - LLCR ss
     - CR tt
     - CR ss
     - foot tt
     - foot ss
   * - sleep_leak_pa (pA)
     - 0.236
     - 83.8
     - 1.403
     - 103.9
     - 1.357
     - 102.3
   * - active_leak_pa (pA)
     - 147.3
     - 1163
     - 147.2
     - 1163
     - 147.2
     - 1163
   * - sleep_vvdd_v (V)
     - 0.675
     - 1.188
     -
     -
     -
     -
   * - sleep_vvss_v (V)
     - 0.157
     - 0.398
     - 1.595
     - 1.309
     - 1.597
     - 1.310
   * - drop_mv (mV)
     - 60.8
     - 51.5
     - 60.8
     - 51.6
     - 60.8
     - 51.6
   * - enable_bump_mv (mV)
     - 150.8
     - 171.5
     - 151.1
     - 171.3
     - 151.3
     - 171.5
   * - bounce_sleep_drowsy_mv (mV)
     - 26.8
     - 15.6
     - 1.49
     - 0.67
     -
     -
   * - walk_wall_s (s)
     - 434
     - 438
     - 366
     - 365
     - 336
     - 346

The sleep leakage of the LLCR island over that of the CR island is 0.168 at
tt, inside the goal of 0.5, and 0.806 at ss, where it is recorded only.
The plan's schematic runs put the small gain at ss down to the junction
leakage of the island's wells, which stay on the true supplies and which no
series switch cuts; this run did not take the sleep current apart.

The worst bounce of every island is on the sleep-to-active change, not on
sleep to drowsy (design review S2). On the LLCR island at tt, chip-side VDD
dips 32.7 mV when PST and NST turn on together, against 26.8 mV when PST
alone turns on into drowsy. The CR and footer-only islands bounce 8 mV at
most, on VSS, because their top rail never leaves VDD. The bounce on sleep
to drowsy is larger on the LLCR island than on the CR island, which is the
opposite of the 32 nm result of "Low Leakage Charge Recycling Power Gating
Structure for CMOS VLSI Circuits" (section 4.2): PST snaps VVDD back up from
0.675 V.

The enable bump, all 16 chain stages falling at once, is 151 mV at tt and
172 mV at ss, 8.4% and 10.7% of VDD. It has no specification row; the chain
is the island's ripple load, and the group of four is its rated load.

settle_mv and gmin_off_pct came with the planted faults and are not in the
table above. In the whole ``signoff run signoff/icdrowse.toml`` (signoff
1.6c) of 2026-12-20, settle_mv was 2.00 mV on the LLCR island at tt (sleep
VVDD, stored 1), 0.27 mV on the CR island at tt, and under 0.03 mV
elsewhere; gmin_off_pct was at most 0.107% (LLCR sleep at tt). Every other
row figure of that run equals the table's to the digits shown. Recomputed
from the same run's printed figures, the LLCR settle_mv at tt is sleep VVDD with
stored 1, 0.674860 V at the operating point against 0.676862 V at the end of
the 1 s hold, 2.002 mV; its gmin_off_pct is the sleep reading with stored 0,
0.236051 pA at gmin 1e-20 over 0.235798 pA at 1e-18, 0.107%.

Second looks
------------

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Figure
     - Second look
     - Agreement at tt, LLCR
   * - vcr_v, sleep rails
     - operating point against the transient's end, printed as settle_mv
       and judged by the rows settle_* (at most 5 mV)
     - V_cr 0.22356 V against 0.22309 V after the drowsy hold from active;
       sleep VVSS 0.15668 against 0.15696 V
   * - latch state
     - the 80% rule on every operating point that holds the bit, against
       the hold's end where there is one
     - latch ratios of 1e-7 in active and drowsy, 7e-8 in sleep
   * - sleep_leak_pa, active_leak_pa
     - gmin 1e-18 against 1e-20, printed as gmin_off_pct and judged by the
       rows gmin_* (at most 1%)
     - 0.2358 against 0.2361 pA in sleep, 147.26 against 147.26 pA active
   * - bounce_mv
     - the charge that the island draws after the change over 5.32 pF,
       between 0.5 and 1.6 times the bounce, on the change that sets
       bounce_mv
     - 32.7 mV against 38.3 mV on the sleep-to-active change
   * - driver_ratio
     - the two bare driver stacks, both off, with VG held at V_cr in a
       separate operating point
     - 0.2486 pA into VG from the pull-up, 0.0244 pA out through the
       pull-down; the walk's driver off current is 0.2486 pA
   * - active_leak_pa
     - the Liberty leakage of the island's 22 logic cells in the states of
       the active operating point, plus the extracted switch's own share,
       within 0.5% (tests/walkcheck.test)
     - 147.257 pA against 147.304 pA
   * - drop_mv
     - the group's peak current on ideal rails times NST's on-resistance in
       the same extraction, within 20% (tests/walkcheck.test)
     - 60.77 mV against 0.628 mA times 95.06 Ohm, 59.72 mV
   * - delay_penalty_pct
     - the ideal-rails stage delays against the Liberty of icdr_nand2_1 (A
       to Y at 50 ps and the output's load of 10.12 to 10.14 fF), within 2%
       (tests/walkcheck.test)
     - 85.49 to 85.92 ps against 86.33 to 86.46 ps falling, 115.54 to
       116.03 ps against 116.66 to 116.84 ps rising

The bounce on sleep to drowsy also follows from charge sharing alone. VVDD floats at
0.675 V in sleep and PST pulls it to VDD, a step of 1.125 V. The walk's
small-signal run at the sleep operating point gives VVDD 124.5 fF, so the
rail takes 140 fC from chip-side VDD. Shared onto the package's 5.32 pF,
that is 26.3 mV, against the 26.8 mV simulated. The estimate holds because
PST moves that charge in well under the quarter period of the package's
8.18 nH and 5.32 pF (0.33 ns).

The wake from drowsy works out similarly. The driver's pull-up stack (two
2 um hvt pfets) lifts VG, which the small-signal run puts at 9.4 fF, from
V_cr to VDD. At a stack current of roughly 0.15 mA that takes about
0.1 ns, and NST then discharges VVSS (39.5 fF) through about 100 Ohm in a
few ps. The simulated 0.169 ns is within a factor of 2 of that.

The CR island shows where the charge-sharing estimate does not apply. On
its sleep-to-drowsy change VVSS falls from 1.6 V through the weak footer
diode, slower than the package answers, and the bounce is 1.49 mV against
an estimate of 3.34 mV. The walk therefore judges the estimate only on the
change that sets bounce_mv.

Against the reference paper
---------------------------

The paper simulates a two-input NAND gate with 32 nm predictive models, so
its figures are given here for comparison only. Its static power is that of
one gate, ours that of a whole island, and its average virtual ground is
taken during mode transitions, ours is the settled V_cr.

.. list-table:: Table 4 of the paper beside this run
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure
     - Paper CR
     - Paper LLCR
     - icdrowse CR, tt
     - icdrowse LLCR, tt
   * - Static power
     - 229.5 pW
     - 59.8 pW
     - 2.53 pW (sleep)
     - 0.425 pW (sleep)
   * - LLCR over CR static power
     -
     - 0.261
     -
     - 0.168
   * - Virtual ground (V)
     - 0.181 (average)
     - 0.1145 (average)
     - 0.2236 (V_cr)
     - 0.2236 (V_cr)
   * - Delay (ps)
     - 5.32
     - 8.55
     - 92.1 fall, 117.0 rise (group of four into 10 fF)
     - 92.2 fall, 124.5 rise
   * - Ground bounce, sleep to drowsy (mV)
     - 16.6 to 36.8
     - 14 to 30.9
     - 1.49
     - 26.8

.. list-table:: Table 3 of the paper
   :header-rows: 1
   :widths: 40 30 30

   * - Static noise margin (mV)
     - NML
     - NMH
   * - LLCR
     - 266
     - 293
   * - CR
     - 243
     - 221

We did not simulate static noise margins. Our islands' drowsy retention is
judged by the stored bit read back after the hold, at both values and both
corners.

Planted faults
--------------

Six faults are planted by signoff's faults check, each a patch in
tests/faults applied with ``patch -p1`` to a copy of the project, remade by
``make update-views`` and judged on the row its [[fault]] entry in
signoff/icdrowse.toml names. All six were caught in the whole
``signoff run signoff/icdrowse.toml`` (signoff 1.6c) of 2026-12-20. The
faults check took 393 s of that run's 697 s on 8 cores; signoff ran the six
copies side by side, the PT faults at both corners (310 and 388 s each),
the two strap faults in layout and schematic at tt only (270 and 272 s),
the two in the layout alone through lvs only (14 and 16 s). The figures
below are read from each fault's own run under
build/signoff/icdrowse/faults.

.. list-table::
   :header-rows: 1
   :widths: 18 26 16 40

   * - Fault
     - Planted
     - Row named
     - In the fault's own run
   * - pt_deleted_llcr
     - PT left out of icdr_llcr_sw_4's drawing script and CDL
     - vcr_llcr
     - V_cr 66 uV to 0.649 V at tt and 0.255 to 1.069 V at ss, 7 of the 8
       values outside 0.15 to 0.45 V; settle_mv 1239 mV at tt, 1485 mV at
       ss. Clean: 0.2236 V and 0.2098 V, settle_mv 2.00 mV at tt.
   * - pt_deleted_cr
     - the same in icdr_cr_sw_4
     - vcr_cr
     - V_cr 66 uV to 0.649 V at tt and 1.069 V at ss, all 8 outside;
       settle_mv 1608 mV at tt; both bits lost at both corners (retain0
       and retain1 0).
   * - vvdd_strap_layout
     - VVDD joined to VDD by plain metal in layout/island.tcl
     - lvs:icdr_isl_llcr
     - "the ports VDD and VVDD are shorted"
   * - vvss_strap_layout
     - VVSS joined to VSS the same way
     - lvs:icdr_isl_llcr
     - "the ports VSS and VVSS are shorted"
   * - vvdd_strap_both
     - VVDD strapped to VDD in layout and CDL
     - sleep_ratio_llcr_tt
     - 0.0102 against at most 0.005: sleep current 1.503 pA, with VVSS
       floating at 1.595 V. Clean: 0.0016 (0.2362 pA).
   * - vvss_strap_both
     - VVSS strapped to VSS in layout and CDL
     - sleep_ratio_llcr_tt
     - 0.0298: sleep current 4.394 pA through the header alone, with VVDD
       at 0.350 V.

With PT gone, VG has no path to VVSS in drowsy and both stacks of the
driver are off, so in the transient VG keeps what the mode before left it.
From active it is high, NST stays on and VVSS ends the hold under 0.2 uV;
from sleep it is low and VVSS climbs through the hold, at tt to 0.49 V on the
LLCR island and 1.61 V on the CR island after 100 us. The operating point,
where the driver's leakage alone sets VG, agrees with neither: on the LLCR
island it gave 66 uV on three holds and 0.649 V on one at tt, and 1.069 V on
three and 0.255 V on one at ss. Where it gave the higher figures its latch
nodes met while the hold's end kept the bit, and those nodes set settle_mv.

With VVDD strapped the header is shorted and the LLCR island sleeps as the
CR island does: 1.503 pA against the CR island's 1.403 pA. With VVSS
strapped only the header cuts the current, 4.394 pA against the plan's
estimate of about 7 pA. The planted VVDD strap also moved the sleep reading
by 4.03% from gmin 1e-18 to 1e-20, so its run fails gmin_llcr as well,
which the fault does not name.

A strap in layout and schematic cannot be plain metal: signoff's extraction
refuses an island whose two ports lie on one net, and a CDL cannot join two
ports without a device. The strap was first a met1 link whose middle, 0.26
by 0.12 um, carried the kit's met1 resistor marker. With the islands
extracted with resistance, Magic's resistance extraction stopped with a
segmentation fault on it, as it did on a li1 or met2 resistor in a two-port
test cell (design review P4). The strap is now a poly resistor
(sky130_fd_pr__res_generic_po, 0.33 by 0.7 um) beside the row over tap
XT1, from the rail to the tap's met2 supply strip, and the CDL names the
same resistor; the island then extracts, and only the walk sees the strap.
The layout-alone straps are met1 links with no device.

What is not covered
-------------------

The islands are extracted with capacitance only. The wiring resistance of
the switches (about 43 Ohm in NST and 37 Ohm in PST, mostly diffusion
contacts) is judged by the switch benches, which extract it, but is not in
the walk's netlist, so the walk's drop, delay penalty and wake leave it out.
An RC extraction of the LLCR island made a 50 us drowsy hold take 142 s
against about 20 s, which would put each walk past its budget. In the C-only
extraction NST measures 95 Ohm, against 144 Ohm on the switch bench's RC
extraction. tests/walkcheck.test runs the walk's rated-load decks on both
extractions of the LLCR island at tt: with resistance the drop is 75.6 mV
against 60.8 mV (4.2% of VDD) and the delay penalty 8.89% against 7.30%.
The same two decks at ss, run once by a one-off script on the two
extractions that test writes, gave a drop of 58.2 mV against 51.5 mV and a delay penalty of
9.86% against 8.74%, 0.14 points under the 10% row. That ss run is not
repeated in CI, and the walk's own rows are judged on the C-only island.
The script, run with tclsh from the repository after tests/walkcheck.test
had written both extractions, was::

    source benches/walk.tcl
    set corner ss_100C_1v60
    set header [walk::schematic icdr_isl_llcr $corner [pwd] [file normalize build/rc_ss/header]]
    foreach kind {rc c} {
        set walk::setup [dict create island icdr_isl_llcr corner $corner \
            vdd [dict get $header vdd] header [dict get $header header] \
            netlist [file normalize build/tests/walkcheck/$kind/extracted/icdr_isl_llcr.spice]]
        set decks [lmap deck [walk::plan icdr_isl_llcr] \
            {expr {[dict get $deck name] in {load ideal} ? $deck : [continue]}}]
        set results [walk::run_decks $decks 2 [file normalize build/rc_ss/$kind]]
        set load [dict get $results load table]
        set start [dict get $walk::timing load_start]
        set step [dict get $walk::timing load_step]
        set fall [walk::bump $load $start [expr {$start + $step}]]
        set delays [walk::delays $load [dict get $results ideal table] $start \
            [expr {$start + $step}] [dict get $header vdd]]
        puts "$kind [dict get $fall vvss_mv] [dict get $delays delay_penalty_pct]"
    }

In that run the RC decks took 164 and 169 s, the C decks 27 and 32 s.

The VG driver is a bench-level stage until icdr_modedrv_1 exists. With all six
walks at once, each took 336 to 438 s and the six together 442 s, inside
the 12 minutes the plan gives all walks. The LLCR walk at tt took 163 s
beside one other walk on the same 8 cores, inside the plan's 3 minutes for
one walk. Static noise margins were not simulated.
