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
   * - Island's inputs
     - CI and GB high, EN and GA low, held by ideal sources, except where
       the rated load pulses GA and then EN, and where the noise-margin
       sweeps set their own (Noise margins)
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

The step caps were each compared with other caps in one-off runs of
2026-12-20 on copies of the decks of a ``signoff run --only spec``, which no
test repeats; benches/walk.tcl's timing comment keeps the results. A cap twice as long moved a wake by 3% and the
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
point. In drowsy and active the currents are tens of pA or more, and one op
with ground on VSS balanced them within 0.05% in the run named under
Results.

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

Noise margins
~~~~~~~~~~~~~

The noise margins are those of the chain's first stage, XC0, an
icdr_nand2_1 whose B input is the chain's enable EN, held high. Three DC
sweeps of its A input (CI) run on the reduced netlist, each from the
island's low rail to its high rail at the sweep's own operating point,
which are the levels a previous stage in the island gives it: in drowsy
with the switch in place, in drowsy with VVSS and VVDD held by ideal
sources at that first sweep's operating point, and in active. The bench's
write switches hold the latch at stored 0 through each sweep, because a
free latch jumped onto its metastable solution once VVSS had risen to
0.44 V (design review P11). The sweeps run at reltol 1e-5 in steps of at
most 5 mV, because the default tolerance left the slope noisy (P12).

VIL and VIH are the lowest and highest inputs at which the curve's slope is
-1, and VOH and VOL are its output at the low and the high end of the
sweep, so NML = VIL - VOL and NMH = VOH - VIH. With EN high half of the
chain's stages hold their output low and leak through their pfets, so the
sweep starts from a higher VVSS than the walk's holds (0.315 V against
0.224 V on the LLCR island at tt). A stage whose steepest gain stays under
1 has no unity-gain point: the walk then prints its gain alone, and the
project's rows stage_gain_llcr and stage_gain_cr ask for at least 1 (P14).
stage_gain is the least of the three curves' steepest slopes between sweep
points, printed each as margins_*_steepest. In drowsy the island has two DC
solutions over a few millivolts near 1.17 V, where the chain's later
stages flip together and VVSS falls back by 20 mV, so the drowsy curve's
steepest slope (53.8 at tt) is that snap and no gain (P16); it lies
between the unity-gain points and does not touch the margins.

Taking the sleep current apart
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At each sleep operating point, the one with ground on the board's VSS, the
walk prints every FET's BSIM4 currents with its n-type vds: the channel,
the drain and source junctions, GIDL and GISL, impact ionisation and the
five gate currents. Each is a branch between two of the device's terminals,
and the model reports the channel and impact ionisation in its own
orientation, which swaps drain and source where vds is negative (P15). A
kit resistor, such as a planted strap, is one branch. A branch with one end
on VDD and the other elsewhere carries current in from VDD, and one with an
end on VSS carries it out, so the current is taken apart twice, where it
enters and where it leaves. PST, NST and PT are found by their model, gate
and ends, every other FET of the island is the logic's, each of the VG
driver's two stacks is one part, and the well diode is one more.

The parts of each side must add up to the current that the walk reads on
that side: the sleep current from VDD read with ground moved, and the
current out by VSS and the driver's pull-down. The project's rows
parts_llcr, parts_cr and parts_foot bound the larger difference at 2%. The
kit's models set igcmod and igbmod to 0, so they carry no gate current; the
walk reads the gate currents anyway and they come out zero.

Results
-------

All figures below come from one run: the whole ``signoff run
signoff/icdrowse.toml`` (signoff 1.6c) that ``make`` ran in ``.ci/run`` on a
clean clone of commit 6873f1d on 2026-12-20, on six of the machine's cores
(``taskset -c 2-7``), which ended in SIGNOFF OPEN with every row of the
specification met at both corners and every planted fault caught. The six
walks ran at once beside signoff's other checks. The figures hold for the
island's input state in the bench table alone: V_cr, the sleep rails and
currents and the wakes change with the state of the island's logic.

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
     - 0.168
     - 0.240
     - 0.164
     - 0.236
     - 
     - 
   * - wake_sleep_ns
     - at most 2
     - 0.231
     - 0.321
     - 0.306
     - 0.451
     - 0.301
     - 0.442
   * - drop_pct (% of VDD)
     - at most 10
     - 4.20
     - 3.64
     - 4.20
     - 3.64
     - 4.21
     - 3.64
   * - delay_penalty_pct
     - at most 10
     - 8.88
     - 9.86
     - 8.76
     - 9.74
     - 8.77
     - 9.76
   * - sleep_ratio
     - at most 0.1
     - 0.0020
     - 0.0809
     - 0.0100
     - 0.0967
     - 0.0097
     - 0.0954
   * - driver_ratio
     - at most 0.1
     - 0.0030
     - 0.00027
     - 0.0030
     - 0.00027
     - 
     - 
   * - bounce_mv
     - at most 90
     - 31.6
     - 19.2
     - 8.13
     - 6.57
     - 8.00
     - 6.47
   * - settle_mv
     - at most 5
     - 1.82
     - 0.023
     - 0.27
     - 0.023
     - 0.0071
     - 0.0001

.. list-table:: The project's rows on the walk's own looks (signoff/icdrowse.toml)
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
   * - gmin_off_pct (%)
     - at most 1
     - 0.042
     - 0.0001
     - 0.0062
     - 0.0002
     - 0.0088
     - 0.0001
   * - kcl_off_pct (%)
     - at most 1
     - 0.082
     - 0.0047
     - 0.045
     - 0.0037
     - 0.022
     - 0.0041
   * - reduced_vcr_pct (%)
     - at most 1, tt
     - 0.00006
     - 
     - 0.00008
     - 
     - 
     - 
   * - reduced_leak_pct (%)
     - at most 1, tt
     - 0.031
     - 
     - 0.0037
     - 
     - 0.0009
     - 
   * - reduced_wake_pct (%)
     - at most 5, tt
     - 2.90
     - 
     - 4.52
     - 
     - 
     - 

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
     - 0.2891
     - 95.34
     - 1.480
     - 113.7
     - 1.433
     - 112.0
   * - of which the island, with its well diode (pA)
     - 0.2057
     - 94.74
     - 1.397
     - 113.1
     - 1.350
     - 111.4
   * - of which the well diode (pA)
     - 0.0005
     - 10.99
     - 0.0004
     - 9.15
     - 0.0004
     - 9.07
   * - of which the VG driver's pull-up (pA)
     - 0.0832
     - 0.594
     - 0.0832
     - 0.594
     - 0.0832
     - 0.594
   * - active_leak_pa (pA)
     - 147.5
     - 1178
     - 147.4
     - 1176
     - 147.4
     - 1174
   * - NST's own drowsy current (pA)
     - 82.44
     - 729.3
     - 82.43
     - 729.3
     - 
     - 
   * - the island's drowsy current into VSS (pA)
     - 82.47
     - 814.7
     - 82.47
     - 812.9
     - 
     - 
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
     - 75.6
     - 58.2
     - 75.7
     - 58.3
     - 75.7
     - 58.3
   * - enable_bump_mv (mV)
     - 172.3
     - 175.3
     - 170.5
     - 175.5
     - 170.4
     - 175.7
   * - bounce_sleep_drowsy_mv (mV)
     - 26.4
     - 15.5
     - 1.47
     - 0.67
     - 
     - 
   * - walk_wall_s (s)
     - 307
     - 295
     - 257
     - 255
     - 197
     - 194

delay_penalty_pct at ss is 9.86% on the LLCR island, 0.14 points under its
row; on the C-only extraction that release 1 first used it was 8.74%. The
sleep ratio of the CR island at ss, 0.0967, is 0.0033 under its row, where
it was 0.0893 before the driver and the well diode were counted.

The sleep leakage of the LLCR island over that of the CR island is 0.195 at
tt, inside the goal of 0.5, and 0.839 at ss, where it is recorded only. At
ss the well diode and the driver's pull-up, which no series switch cuts,
draw 11.6 pA of the LLCR island's 95.3 pA and 9.7 pA of the CR island's
113.7 pA; without them the ratio is 0.806, as before they were counted. The
rest of the small gain at ss is taken apart under Against the reference
paper, Where the sleep current goes.

The worst bounce of every island is on the sleep-to-active change, not on
sleep to drowsy (design review S2). On the LLCR island at tt, chip-side VDD
dips 31.6 mV when PST and NST turn on together, against 26.4 mV when PST
alone turns on into drowsy. The CR and footer-only islands bounce 8 mV at
most, on VSS, because their top rail never leaves VDD. The bounce on sleep
to drowsy is larger on the LLCR island than on the CR island, which is the
opposite of the 32 nm result of "Low Leakage Charge Recycling Power Gating
Structure for CMOS VLSI Circuits" (section 4.2): PST snaps VVDD back up from
0.675 V.

The enable bump, all 16 chain stages falling at once, is 172 mV at tt and
175 mV at ss, 9.6% and 11.0% of VDD. It has no specification row; the chain
is the island's ripple load, and the group of four is its rated load.

Recomputed from the same run's printed figures: the LLCR settle_mv at tt is
sleep VVDD with stored 1, 0.674949 V at the operating point against
0.676767 V at the end of the 1 s hold, 1.818 mV; its gmin_off_pct is the
sleep current with stored 1, 0.288939 pA at gmin 1e-20 over 0.289060 pA at
1e-18, 0.042%; its kcl_off_pct is the same 0.289060 pA in from VDD against
0.288823 pA out by VSS and the pull-down, 0.082%; and its sleep_ratio is
0.289060 pA over the less leaky active current, 147.502 pA, 0.00196.

Second looks
------------

The agreements are those of the run named under Results, unless the row
names tests/walkcheck.test, which runs the walk's decks on the reduced
netlist of its own extraction of the LLCR island at tt in ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Figure
     - Second look
     - Agreement at tt, LLCR
   * - vcr_v, sleep rails
     - operating point against the transient's end, printed as settle_mv
       and judged by the rows settle_* (at most 5 mV)
     - sleep VVDD 0.674949 against 0.676767 V (the largest); V_cr within
       0.03 mV
   * - latch state
     - the 80% rule on every operating point that holds the bit, against
       the hold's end where there is one, and on each read deck's latch
       after ground has moved
     - latch ratios of 1e-7 in active and drowsy, 7e-8 in sleep
   * - sleep_leak_pa, active_leak_pa
     - gmin 1e-18 against 1e-20 (gmin_off_pct), and the current in from VDD
       against the current out by VSS (kcl_off_pct), each at most 1%
     - 0.289060 against 0.288939 pA at gmin 1e-20 and 0.288823 pA out, in
       sleep with stored 1
   * - the well diode
     - the LLCR island's n-well against its hand figure, 134 sites of
       0.46 um and 0.19 um at each end by 1.605 um (tests/walk.test
       walk-well-1); the diode's current against a one-off deck of the
       diode alone at that area and perimeter at ss, 2026-12-20, which no
       test repeats
     - 99.5421 um2 and 127.25 um, as the hand figure; 10.9931 pA at ss, as
       the diode alone gave (10.9931 pA)
   * - NST's drowsy current
     - against the island's whole current into VSS, which it must not
       exceed
     - 82.44 against 82.47 pA at tt, 729.3 against 814.7 pA at ss
   * - the reduced netlist
     - V_cr, the wake from drowsy and the sleep current out by VSS on the
       full RC netlist, at tt (rows reduced_*)
     - V_cr equal to 1e-6; sleep current 0.288829 against 0.288918 pA;
       wake from drowsy 0.1675 against 0.1725 ns (2.9%)
   * - bounce_mv
     - the charge that the island draws after the change over 5.32 pF,
       between 0.5 and 1.6 times the bounce, on the change that sets
       bounce_mv
     - 31.6 mV against 38.8 mV on the sleep-to-active change
   * - driver_ratio
     - the two bare driver stacks, both off, with VG held at V_cr in a
       separate operating point, run once for the first version of this
       document and not repeated
     - 0.2486 pA into VG from the pull-up, 0.0244 pA out through the
       pull-down; the walk's driver off current in this run is 0.2486 pA
   * - active_leak_pa
     - the Liberty leakage of the island's 22 logic cells in the states of
       the active operating point, plus the extracted switch's own share,
       within 0.5% (tests/walkcheck.test, the island's current without the
       driver)
     - 147.257 pA against 147.304 pA
   * - drop_mv
     - the group's peak current on ideal rails times NST's on-resistance in
       the same netlist, within 20% (tests/walkcheck.test, reduced netlist)
     - 60.77 mV against 0.628 mA times 95.06 Ohm, 59.72 mV; on the full
       RC netlist the walk gives 75.6 mV, 14.8 mV more for 24 Ohm of wiring
       at that current
   * - delay_penalty_pct
     - the ideal-rails stage delays against the Liberty of icdr_nand2_1 (A
       to Y at 50 ps and the output's load of 10.12 to 10.14 fF), within 2%
       (tests/walkcheck.test, reduced netlist)
     - 85.50 to 85.92 ps against 86.33 to 86.46 ps falling, 115.54 to
       116.03 ps against 116.66 to 116.84 ps rising

The bounce on sleep to drowsy also follows from charge sharing alone. VVDD floats at
0.675 V in sleep and PST pulls it to VDD, a step of 1.125 V. The walk's
small-signal run at the sleep operating point gives VVDD 124.5 fF, so the
rail takes 140 fC from chip-side VDD. Shared onto the package's 5.32 pF,
that is 26.3 mV, against the 26.4 mV simulated. The estimate holds because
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

"Low Leakage Charge Recycling Power Gating Structure for CMOS VLSI
Circuits" simulates one two-input NAND gate with 32 nm predictive models.
Its figures are set beside ours for comparison only and are never a limit.
Our static power is that of a whole island in sleep with its well diode
and VG driver; our delay is that of the rated group on its switch, the
mean of its slowest fall and slowest rise into 10 fF each; our mean
virtual ground is VVSS averaged over the 200 ns after the sleep-to-drowsy
change (the paper names no window). That window is the one over which the
walk reads the bounce, and it ends as the bench's write switches close: on
the CR island the write flips the latch and kicks VVSS up by 110 mV, which
is the bench's doing, not the mode change's. After it VVSS creeps to V_cr
by leakage for tens of microseconds, and a longer window would only move
the mean towards V_cr. The noise margins are those of a chain stage in
drowsy with the switch in place (Noise margins above).

Every figure of ours below comes from one run: the whole ``signoff run
signoff/icdrowse.toml`` (signoff 1.6c) that ``make`` ran in ``.ci/run`` on
a clean clone of commit b7422c8 with an empty HOME on 2026-12-20, on six of
the machine's cores (``taskset -c 2-7``), which ended in SIGNOFF OPEN with
every planted fault caught. The walk figures of the tables under Results
came out of that run unchanged: every figure that a ``make`` of commit
db7feb9 had printed on the same day, 1060 in all over the six walks,
matched to the digits printed.

.. list-table:: The paper's Tables 3 and 4 and its two claims beside the run of b7422c8
   :header-rows: 1
   :widths: 26 10 10 12 12 12 12

   * - Figure
     - Paper CR
     - Paper LLCR
     - CR tt
     - CR ss
     - LLCR tt
     - LLCR ss
   * - Static power in sleep (pW)
     - 229.5
     - 59.8
     - 2.665
     - 181.9
     - 0.520
     - 152.5
   * - Leakage cut of LLCR against CR (%)
     -
     - 74
     -
     -
     - 80.5
     - 16.1
   * - Mean virtual ground, sleep to drowsy (V)
     - 0.1809
     - 0.1145
     - 0.4176
     - 0.3672
     - 0.2758
     - 0.3310
   * - Delay (ps)
     - 5.32
     - 8.55
     - 113.1
     - 161.1
     - 117.7
     - 167.4
   * - Static power times delay (zJ)
     - 1.2214
     - 0.5081
     - 0.3015
     - 29.30
     - 0.0612
     - 25.54
   * - Bounce, sleep to drowsy (mV)
     - 16.6 to 36.8
     - 14 to 30.9
     - 1.475
     - 0.666
     - 26.41
     - 15.47
   * - Change of that bounce, LLCR against CR (%)
     -
     - -37
     -
     -
     - +1691
     - +2225
   * - NML in drowsy (mV)
     - 243
     - 266
     - 772.5
     - 705.6
     - 772.4
     - 705.6
   * - NMH in drowsy (mV)
     - 221
     - 293
     - 561.1
     - 432.5
     - 561.1
     - 432.6

The leakage cut and the bounce change are the goals leak_cut_pct_* and
bounce_change_pct_* of signoff/icdrowse.toml, computed by signoff from the
rows that carry each island's figure; the paper's -37% is its abstract's
37% reduction. Static power is sleep_leak_pa times VDD.

Static power, the mean virtual ground and the delay go the paper's way. The
LLCR island sleeps at a fifth of the CR island's power at tt, its VVSS
stays lower over the change to drowsy (it starts from 0.157 V in sleep,
where the CR island's starts from 1.6 V), and it is slower, by 4% at tt,
where the paper found 61%. In the paper the extra delay comes from PST's
capacitance; here it comes from PST's drop on VVDD while the group of four
switches together. At ss the leakage cut shrinks to 16%, for the reason
the next section takes apart.

The bounce goes the other way. On the LLCR island PST snaps VVDD back up
from 0.675 V, drawing 140 fC from chip-side VDD onto the package's 5.32 pF
(Second looks), where the CR island's top rail never leaves VDD and its
VVSS falls through the weak footer diode slower than the package answers.

The noise margins of the two islands are the same to a tenth of a
millivolt. In drowsy PST is on, so the two islands' stages see the same
footer, the same logic and the same V_cr; the paper puts its LLCR margins'
gain down to the lower mean virtual ground during the mode change, which a
static margin does not see. Ours are two to three times the paper's, as a
1.8 V supply against the predictive models' lower one would make them.

.. list-table:: Noise margins of the chain's first stage (mV), run of b7422c8
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Sweep
     - NML tt
     - NMH tt
     - NML ss
     - NMH ss
     - VIL tt (V)
     - VIH tt (V)
   * - LLCR, drowsy, switch in place
     - 772.4
     - 561.1
     - 705.6
     - 432.6
     - 1.0870
     - 1.2389
   * - LLCR, drowsy, rails held
     - 620.9
     - 699.4
     - 606.7
     - 531.0
     - 0.9355
     - 1.1006
   * - LLCR, active
     - 663.5
     - 883.1
     - 670.5
     - 721.6
     - 0.6635
     - 0.9169
   * - CR, drowsy, switch in place
     - 772.5
     - 561.1
     - 705.6
     - 432.5
     - 1.0871
     - 1.2389
   * - CR, drowsy, rails held
     - 620.9
     - 699.4
     - 606.7
     - 531.0
     - 0.9355
     - 1.1006
   * - CR, active
     - 664.1
     - 882.0
     - 670.9
     - 721.0
     - 0.6641
     - 0.9180

In drowsy the chain draws its crowbar current near the stage's threshold
through the diode-connected footer alone, and VVSS rises with it, from
0.315 V to 0.546 V on the LLCR island at tt (0.327 to 0.488 V at ss, in
the run's margins_drowsy tables); in a one-off sweep of the same deck
with 2 mV steps on 2026-12-20 the island drew up to 0.43 uA from VDD. The
rise pushes the unity-gain points up by 0.14 to 0.15 V against held rails,
so NML comes out 152 mV larger with the switch in place and NMH 138 mV
smaller (99 and 98 mV at ss). A margin read on held rails overstates NMH,
the margin that protects a stored high, by about a quarter. The smallest
drowsy margin, NMH at ss, is 433 mV, 27% of VDD.

A second method reads the same margins from ngspice's small-signal gain:
an ac analysis at each input of a 10 mV grid over the sweep, then of a
0.5 mV grid about each crossing of -1 (tests/walkcheck.test, LLCR island
at tt on its own extraction). It found VIL and VIH at 1.08732 and
1.23873 V against the sweep's 1.08704 and 1.23885 V, and NML 0.28 mV from
the walk's. The same gain, averaged over 21 points across the active
curve's steepest 5 mV, gave 14.757 against the walk's stage_gain of 14.755
there.

Where the sleep current goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tables give each island's sleep current, of the stored value that sets
sleep_leak_pa, taken apart where it enters from VDD and where it leaves by
VSS, in the run of b7422c8. The parts add up to the current read on their
side within 0.007% in every case shown, and within 0.055% over both stored
values (parts_off_pct, set by the LLCR island's stored 0 at tt). Parts
under 0.0001 pA on a side, such as NST's channel where the current
enters or the impact ionisation that enters, are left blank; the gate
currents are zero throughout. PT's channel carries current from VVSS to VG,
which the pull-down takes to VSS: 0.0059 and 0.190 pA on the LLCR island
at tt and ss, 0.048 and 0.534 pA on the CR island.

.. list-table:: Where the sleep current enters from VDD (pA and share)
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Part
     - LLCR tt
     - %
     - LLCR ss
     - %
     - CR tt
     - %
     - CR ss
     - %
   * - PST's channel
     - 0.0973
     - 33.6
     - 7.380
     - 7.7
     -
     -
     -
     -
   * - the logic's channels
     -
     -
     -
     -
     - 1.3965
     - 94.3
     - 103.47
     - 91.0
   * - the logic's junctions
     - 0.0278
     - 9.6
     - 64.47
     - 67.6
     - 0.0002
     - 0.0
     - 0.464
     - 0.4
   * - the switch's junctions
     - 0.0047
     - 1.6
     - 11.90
     - 12.5
     -
     -
     -
     -
   * - the logic's GIDL
     - 0.0137
     - 4.7
     -
     -
     -
     -
     -
     -
   * - the switch's GIDL
     - 0.0619
     - 21.4
     -
     -
     -
     -
     -
     -
   * - n-well to substrate diode
     - 0.0005
     - 0.2
     - 10.99
     - 11.5
     - 0.0004
     - 0.0
     - 9.153
     - 8.1
   * - VG driver's pull-up stack
     - 0.0832
     - 28.8
     - 0.594
     - 0.6
     - 0.0832
     - 5.6
     - 0.594
     - 0.5
   * - sum of the parts
     - 0.289080
     -
     - 95.3384
     -
     - 1.48034
     -
     - 113.681
     -
   * - sleep_leak_pa, read from VDD
     - 0.289060
     -
     - 95.3382
     -
     - 1.48043
     -
     - 113.680
     -

.. list-table:: Where the sleep current leaves by VSS (pA and share)
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Part
     - LLCR tt
     - %
     - LLCR ss
     - %
     - CR tt
     - %
     - CR ss
     - %
   * - NST's channel
     - 0.1632
     - 56.5
     - 10.01
     - 10.5
     - 1.3119
     - 88.6
     - 29.84
     - 26.3
   * - the logic's junctions
     - 0.0324
     - 11.2
     - 66.00
     - 69.2
     - 0.0326
     - 2.2
     - 66.01
     - 58.1
   * - the switch's junctions
     - 0.0037
     - 1.3
     - 7.545
     - 7.9
     - 0.0037
     - 0.3
     - 7.546
     - 6.6
   * - n-well to substrate diode
     - 0.0005
     - 0.2
     - 10.99
     - 11.5
     - 0.0004
     - 0.0
     - 9.153
     - 8.1
   * - VG driver's pull-down stack
     - 0.0891
     - 30.8
     - 0.785
     - 0.8
     - 0.1317
     - 8.9
     - 1.128
     - 1.0
   * - impact ionisation
     -
     -
     -
     -
     - 0.0003
     - 0.0
     - 0.0016
     - 0.0
   * - sum of the parts
     - 0.288815
     -
     - 95.3377
     -
     - 1.48058
     -
     - 113.680
     -
   * - current read out by VSS
     - 0.288823
     -
     - 95.3380
     -
     - 1.48058
     -
     - 113.680
     -

At tt the junctions carry a few hundredths of a picoampere, and channels
and GIDL set the current. In the CR island the logic's 42 standard-Vt
pfets pass 1.40 pA from VDD through their channels; in the LLCR island the
header's hvt channel passes 0.097 pA and its GIDL 0.062 pA, with VVDD
down at 0.675 V, so the island draws a seventh of the CR island's current
and, with the driver's 0.083 pA beside both, the ratio is 0.195.

At ss the junctions set the current. In both islands 66.0 pA leaves
through the logic's nfet junctions into the substrate and 7.5 pA through
the switch's: those n+ nodes sit at 0.4 V (LLCR) or 1.3 V (CR) and at
100 C leak about the same at either. In the CR island the logic's pfet
channels feed that current from VDD. In the LLCR island the header is off,
but the logic's pfets sit in the always-on n-well, and their drain and
source junctions (64.5 pA) and PST's drain junction (11.9 pA) feed the same
nodes from VDD past the header. A series switch cuts only channel current:
PST passes 7.4 pA where the CR island's logic passes 103.5 pA, yet the
junctions give most of it back. Where the current leaves, the whole
saving shows as NST's channel carrying 19.8 pA less, of which the LLCR
island's larger well diode (11.0 against 9.2 pA) takes back 1.8 pA; the
driver's 0.6 pA is the same in both. That is the ratio of 0.839 at ss,
0.806 without the well diode and the driver.

A second simulation, written apart from the walk on the same extracted
islands for the design review ("icdrowse architecture", What the extracted
islands showed), took the island's own sleep current at ss apart before
the walk counted the well diode and the driver: 83.8 pA on the LLCR
island, about 91% of it diffusion junctions and 9% PST's channel, and
103.9 pA on the CR island with 71% junctions. Without the well diode and
the driver the walk's parts give the LLCR island 83.75 pA, 91.2% of it
entering through junctions and 8.8% through PST's channel, and the CR
island 103.93 pA, of which 73.55 pA, 71%, leaves through junctions.

Planted faults
--------------

Six faults are planted by signoff's faults check, each a patch in
tests/faults applied with ``patch -p1`` to a copy of the project, remade by
``make update-views`` and judged on the row its [[fault]] entry in
signoff/icdrowse.toml names. All six were caught in the run named under
Results, where the faults check took 412 s on six cores; signoff ran the
six copies side by side, the PT faults at both corners, the two strap
faults in layout and schematic at tt only, the two in the layout alone
through lvs only. The figures below are read from each fault's own run
under build/signoff/icdrowse/faults. The run of commit b7422c8 caught all
six again with the same figures, in 466 s on six cores. With the noise
margins in the walk, the PT-deleted walks at ss found the stage's gain in
drowsy at 0.75 and printed no drowsy margins (design review P14); at tt
the driver's leakage left VG at 0.49 V in the LLCR sweep's operating
point, NST conducted, the sweep started from VVSS at 1 mV, and the drowsy
margins came out as 1124 and 399 mV.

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
       ss. Clean: 0.2236 V and 0.2098 V, settle_mv 1.82 mV at tt.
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
     - VVDD strapped to VDD in layout and CDL through a poly resistor
     - sleep_ratio_llcr_tt
     - 0.0100 against at most 0.005: sleep current 1.481 pA, with VVSS
       floating at 1.595 V. Clean: 0.0020 (0.2891 pA).
   * - vvss_strap_both
     - VVSS strapped to VSS the same way
     - sleep_ratio_llcr_tt
     - 0.0300: sleep current 4.432 pA through the header alone, with VVDD
       at 0.350 V.

With PT gone, VG has no path to VVSS in drowsy and both stacks of the
driver are off, so in the transient VG keeps what the mode before left it.
From active it is high, NST stays on and VVSS ends the hold under 0.2 uV;
from sleep it is low and VVSS climbs through the hold. The operating point,
where the driver's leakage alone sets VG, agrees with neither: on the LLCR
island it gave 66 uV on three holds and 0.649 V on one at tt, and 1.069 V on
three and 0.255 V on one at ss. Where it gave the higher figures its latch
nodes met while the hold's end kept the bit, and those nodes set settle_mv.
VG high in drowsy also means the wake from drowsy is 0 ns on both netlists,
which the comparison at tt counts as agreeing.

With VVDD strapped the header is shorted and the LLCR island sleeps as the
CR island does: 1.481 pA against the CR island's 1.480 pA. With VVSS
strapped only the header cuts the current, 4.432 pA against the plan's
estimate of about 7 pA. Before the sleep current was read with ground
moved, the planted VVDD strap's reading moved 4.03% from gmin 1e-18 to
1e-20 (design review P6); in this run it moved 0.0097%, which was the
reading problem of design review M1. A VVSS strapped through the poly
resistor is kicked 4.5 mV below VSS halfway up the mode inputs' edges, so
a wake reads VVSS's level as the edges begin.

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

CI budget
---------

CI must end within 60 minutes on a two-core machine, and its parts are
budgeted to 50 minutes there, 6000 CPU seconds. Before the walk changed,
one deck of each kind ran on the LLCR island's RC netlist at tt, six side
by side on 8 cores beside other jobs, with ngspice's default solver and the
old step caps (one-off script, 2026-12-20): the sleep hold took 698 s, a
drowsy hold 137 s, the wakes from sleep and from drowsy 140 and 134 s, the
rated load 131 s and the ideal-rail deck 135 s, against 98, 29, 29, 30, 28
and 26 s on the reduced netlist. Every switching deck on the full netlist
would have cost close to an hour of two cores. So only the rated load and
the wakes from sleep run on it, with KLU, whose rated-load deck took 61
against 125 s of CPU; the holds' coarser caps and the sleep hold's shorter
fine steps cut a sleep hold from about 63 to 18 s and a drowsy hold from 13
to under 5 s (CPU, LLCR island at tt, beside other jobs).

.. list-table:: Budget and the recorded runs, in seconds
   :header-rows: 1
   :widths: 30 12 11 12 11 12 12

   * - Part
     - Budget, CPU s of two cores
     - First two-core run (wall)
     - Recorded two-core run (wall)
     - Six-core run (wall)
     - Two-core run of b7422c8 (wall)
     - Six-core run of b7422c8 (wall)
   * - make test
     - 1200
     - 615
     - 498
     - 288
     - 740
     - 411
   * - views, Liberty, the routed block and signoff's set-up (the rest of
       ``make``)
     - 400
     - 186
     - 234
     - 86
     - 226
     - 104
   * - signoff's checks side by side (drc, abutment, lvs, pex, lef,
       original, routed, logic, liberty, arcs, and spec with the six walks
       and three switch benches)
     - 2200
     - 1030
     - 992
     - 328
     - 951
     - 391
   * - signoff's faults (six copies, four of them walks)
     - 2000
     - 680
     - 1195
     - 412
     - 1165
     - 466
   * - lvtn.9 and the block's second look
     - 60
     - 28
     - 33
     - 35
     - 23
     - 32
   * - whole ``.ci/run``
     - 5860 (48.8 min)
     - 2539
     - 2952
     - 1149
     - 3106
     - 1405

The noise margins and the sleep current's parts add three DC sweeps to
each drowsy walk at each corner, about 15 to 25 s of CPU each, and make
test gains their second looks. The run of commit b7422c8 on two cores
(``taskset -c 0,1``, beside its six-core twin on the other cores) took
3106 s, 51.8 minutes: inside the 60 that CI may take, but 106 s over the
50 of the budget, where the recorded run of 6873f1d came in at 49.2
minutes. Its make test took 740 s against 498 s. Timed file by file on
two cores of an otherwise idle machine, the same files took 607 s at
b7422c8 against 524 s at db7feb9, run at once on two other cores:
tests/walkcheck.test 110 against 52 s, tests/walk.test 328 against 307 s
and the new tests/parts.test 9 s; the rest of that run's growth is the
machine's, which moved the other parts by 2 to 7% either way. The
planted faults, which are to move onto short benches, are where the
budget is to be won back.

In CPU seconds against the parts of the plan's budget ("icdrowse
architecture", Budgets), the three sweeps of one walk at one corner took
31 to 57 s of one ngspice thread each in one-off walks of 2026-12-20 on
signoff's extractions: 195 s over the four clean drowsy walks, against
the 2000 of signoff's checks with the walks, and 263 s over the six walks
that the faults run, against the faults' 600, which they already passed.
make test grew by 83 s of two-core wall time, about 166 CPU s, to about
1214 CPU s against its 1000, which the 524 s of db7feb9 (about 1048 CPU
s) had passed already. The sleep current's parts add a few prints to ops
that the walk ran already.

The recorded two-core run took 2952 s, 49.2 minutes, inside the 50 of the
budget and the 60 that CI may take; it ended in SIGNOFF OPEN with every
planted fault caught. Against the parts' budgets its faults took 1195 s
where 1000 were planned. Its copies hold four walks, each as long as a
clean island's, and they did not all run at once on two cores: when the
two PT faults' walks had ended, one strap fault's walk was half done and
the other's had not started. The rest of the run came in under its parts'
budgets. signoff's check times overlap, so the row for its checks gives
the longest of them, the logic check's 992 s.

The first two-core run (commit 827ba24) is short on faults: with the met1
strap, Magic's resistance extraction stopped on both layout-and-schematic
strap faults, and the PT-deleted CR walk failed at its end (design review
P4; the comparison of a wake that was 0 ns), so three faults were not
caught and ran shorter than they would. The recorded two-core run and the
six-core run are of commit 6873f1d, each on a clean clone with an empty
HOME, the two at once on separate cores (``taskset -c 0,1`` and
``taskset -c 2-7``). The six-core run is the one named under Results. A
later commit, 4f1edfd, which changed the walk's comments and an unused
multiplier, passed ``.ci/run`` on all 8 cores in 1328 s with the same
figures.

What is not covered
-------------------

The wakes from drowsy, the holds and the leakage operating points run on
the reduced netlist, which has no wiring resistance. The comparison at tt
bounds what that leaves out of V_cr, the wake from drowsy and the sleep
current; at ss it is not repeated. The wakes are not converged in their
step to better than 2.5% (The bench, on the step caps).

The sleep current from VDD on the full RC netlist could not be read closer
than 0.7 to 1.5% of the current out by VSS (design review P10), so the
reduced and full netlists are compared on the current out.

The VG driver is a bench-level stage until icdr_modedrv_1 exists, and its
inputs, like the island's mode inputs, are ideal sources whose own leakage
is not counted. The well diode is the kit's model on the drawn n-well of the
island alone; in a block the island's well would join its neighbours'.

The noise margins are those of one stage, the chain's first, with its B
input held high and the latch held by the bench's switches, on the reduced
netlist, at stored 0 only. They are static margins at the sweep's own
operating point, and no transient noise is injected. The mean virtual
ground is taken on the hold's own time steps, which reach 48 ns in the
window; on steps of at most 0.2 ns ngspice's own mean read 0.15% lower
(tests/walkcheck.test, LLCR island at tt). The sleep current is taken apart
at the operating point with ground on VSS and closes against the current
read with ground moved; the same is not done in drowsy or active.

