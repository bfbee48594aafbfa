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

Results
-------

All figures below come from one run: the whole ``signoff run
signoff/icdrowse.toml`` (signoff 1.6c) that ``make`` ran in ``.ci/run`` on a
clean clone of commit 6873f1d on 2026-12-20, on six of the machine's cores
(``taskset -c 2-7``), which ended in SIGNOFF OPEN with every row of the
specification met at both corners and every planted fault caught. The six
walks ran at once beside signoff's other checks.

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
rest of the small gain at ss is not taken apart here.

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

The paper simulates a two-input NAND gate with 32 nm predictive models, so
its figures are given here for comparison only. Its static power is that of
one gate, ours that of a whole island with its well diode and VG driver,
and its average virtual ground is taken during mode transitions, ours is
the settled V_cr. Ours are from the run named under Results.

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
     - 2.66 pW (sleep)
     - 0.520 pW (sleep)
   * - LLCR over CR static power
     -
     - 0.261
     -
     - 0.195
   * - Virtual ground (V)
     - 0.181 (average)
     - 0.1145 (average)
     - 0.2236 (V_cr)
     - 0.2236 (V_cr)
   * - Delay (ps)
     - 5.32
     - 8.55
     - 98.6 fall, 126.7 rise (group of four into 10 fF, Y0)
     - 98.9 fall, 135.5 rise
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
signoff/icdrowse.toml names. All six were caught in the run named under
Results, where the faults check took 412 s on six cores; signoff ran the
six copies side by side, the PT faults at both corners, the two strap
faults in layout and schematic at tt only, the two in the layout alone
through lvs only. The figures below are read from each fault's own run
under build/signoff/icdrowse/faults.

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
   :widths: 40 15 15 15 15

   * - Part
     - Budget, CPU s of two cores
     - First two-core run (wall)
     - Recorded two-core run (wall)
     - Six-core run (wall)
   * - make test
     - 1200
     - 615
     - 498
     - 288
   * - views, Liberty, the routed block and signoff's set-up (the rest of
       ``make``)
     - 400
     - 186
     - 234
     - 86
   * - signoff's checks side by side (drc, abutment, lvs, pex, lef,
       original, routed, logic, liberty, arcs, and spec with the six walks
       and three switch benches)
     - 2200
     - 1030
     - 992
     - 328
   * - signoff's faults (six copies, four of them walks)
     - 2000
     - 680
     - 1195
     - 412
   * - lvtn.9 and the block's second look
     - 60
     - 28
     - 33
     - 35
   * - whole ``.ci/run``
     - 5860 (48.8 min)
     - 2539
     - 2952
     - 1149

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
Static noise margins were not simulated.

