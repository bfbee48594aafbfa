Characterisation
================

The Liberty of the library's cells is our own, from ngspice runs of the
netlists that ``signoff extract`` writes (build/extracted/NAME.spice, the
logic cells with their wiring resistance) with the kit's combined models. ``tclsh char/char.tcl`` reads the cell table in
char/table.tcl, writes one deck for each logic cell, arc and corner, one
leakage deck for each logic cell and corner and one capacitance deck for each
switch and corner, runs them on a fixed number of workers and writes
lib/icdrowse__tt_025C_1v80.lib and lib/icdrowse__ss_100C_1v60.lib.
``make lib`` characterises afresh into build/lib, ``make update-lib`` copies
the result into lib/, and sign-off's rebuilt check holds the two equal.

An arc deck sweeps its whole grid in one ngspice session, so the models load
once. For every side state, input slew and output load it alters the input
ramp and the load, runs one transient with a rising and then a falling input
edge, measures both output edges and prints the values under names that are
unique to the point. Each worker runs one ngspice with one thread in its own
run folder under build/char. The worker count is ``nproc`` unless ICDR_JOBS
gives another, and the run prints each deck as it finishes
(``char: 7/10 decks done``). The workers are the pool of char/pool.tcl,
which the mode walk (benches/walk.tcl) uses too.

Measurements
------------

The kit's units and thresholds apply: ns, pF, nW, mA and pJ; delay from 50%
of the input to 50% of the output; transition from 20% to 80%. The input is a
straight ramp whose 0 to 100% time is the slew divided by 0.6, as signoff and
the kit's ``ramp`` driver waveform have it.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - How it is measured
   * - cell_rise, cell_fall
     - 50% of the input to 50% of the output, after the edge's start
   * - rise_transition, fall_transition
     - 20% to 80% (or 80% to 20%) of the output
   * - rise_power, fall_power
     - energy from VPWR and VPB over the half window, less the load's
       C times VDD times the output's swing on a rising half, less leakage.
       Leakage is taken from the two input states' operating points, the
       earlier state's up to the output's 50% crossing and the later one's
       after it
   * - capacitance
     - the input source's charge over the whole half window divided by VDD,
       at the kit's third slew and third load with the first side state;
       rise and fall are given apart and capacitance is their mean
   * - leakage_power
     - VDD times the current from VPWR and VPB at an operating point for each
       input state, at gmin 1e-15
   * - max_capacitance
     - the load at which the worst output transition, over input slews up to
       1.5 ns, reaches 1.5 ns, interpolated, and never past the last load

Energies are from the supplies, so a falling output can return charge through
the cell's coupling to VPWR and give a small negative fall_power. The kit's
tables show the same. Only the sum of rise and fall must be positive, and
the characteriser stops where it is not.

Where an arc has several side states (none does in inv and nand2, but the
A21OI's B1 arc has three), each table entry takes the greatest value over
the states that the arc allows, so that a delay is that of the slowest state.

Index points
------------

Every table starts from the kit's drive-1 index, that of
sky130_fd_sc_hd__inv_1 at the same corner. At tt that is slews 0.01 to
1.5 ns and loads 0.5 to 181 fF, and at ss slews 0.01 to 5 ns and loads 0.5
to 410 fF, seven each on a geometric scale. The deck also simulates the
geometric midpoint of every pair. A midpoint is added to the index where
Liberty's linear interpolation between its neighbours misses the simulated
value by more than 5% and by more than 2 ps in any of the four timing tables,
which is where a table bends by more than sign-off's arcs tolerance.
Points between the kit's along both axes at once are tested as well: held-out
points of icdr_nand2_1 at input slews of 0.55 and 1.4 ns missed fresh ngspice
by up to 5.7% where every axis midpoint was within 5%. So the centre of every
table cell that spans two candidate steps on both axes, which the deck has
simulated, is interpolated bilinearly from the cell's corners, and where it
misses by the same limit its slew and its load join the index, after which
both axis tests run again. A cell that an added midpoint has split is one
candidate step wide, and its centre is not simulated, so it is not tested. In
the ``make`` of the CI run of commit 55f436c on 2026-12-20 (``tclsh
char/char.tcl -out build/lib``, on RC netlists and with the centre test) tt
gained the 0.988 ns slew on every arc, and the NAND2 also the 0.429 ns slew.
icdr_inv_1 gained the 2.2, 5.8 and 15.6 fF loads, A of the NAND2 the 0.82,
2.2, 5.8 and 15.6 fF loads and B all but the last, so the tt tables are 8 by
10 for icdr_inv_1, 9 by 11 for A and 9 by 10 for B of the NAND2. At ss every
arc gained the 1.06 and 2.98 ns slews, icdr_inv_1 and A of the NAND2 also the
0.375 ns slew and icdr_inv_1 the 0.133 ns slew, every arc the 2.7 and 8.2 fF
loads and the NAND2 the 25 fF load, so the ss tables are 11 by 9 for
icdr_inv_1, 10 by 10 for A and 9 by 10 for B. The gated libraries of
``make gated`` on the same day gained the same points, and icdr_inv_1 also
the 0.429 ns slew at tt.

Limits
------

A value outside one of these limits stops the run with the cell, arc, corner
and point in the message, and nothing is written. So do a deck that ngspice
rejects or does not finish, and a measure that is missing, printed twice,
unparsed, NaN or infinite.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Limit
     - Value
   * - Settling
     - the output within 1% of VDD of its rail at the start and at the end of
       each half window. The window is the input ramp plus 0.5 ns plus eight
       times 15 kOhm times the load, so a cell that is too weak fails here
       rather than reading short
   * - Delay
     - above minus half the input ramp, below the half window
   * - Transition
     - above zero, below the half window
   * - Pin capacitance
     - above zero, below 0.1 pF
   * - Pin settling (switches)
     - the last 0.25 ns of each half window carries at most 1% of the half's
       charge
   * - Leakage
     - above zero, at most 1000 nW for each state, and the output at the
       function's level within 1% of VDD
   * - Energy
     - rise_power plus fall_power at or above zero at every point
   * - Bend
     - 5% and 2 ps, as above

Switches and the tap
--------------------

The three switches and icdr_tap_aon are cells of kind ``power`` in the table.
They have no function and no arc, so their Liberty holds the area from the
LEF's SIZE line, the pg pins and the capacitance of each control pin. Each
entry of the table gives every pg pin its pg_type and its level in active
mode, and every signal pin its direction and active-mode level. Every signal
pin belongs to VDD and VSS (related_power_pin and related_ground_pin).

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Cell
     - pg pins
     - Signal pins
   * - icdr_llcr_sw_4
     - VDD (primary_power), VSS (primary_ground), VPB (nwell), VNB (pwell),
       VVDD (internal_power), VVSS (internal_ground)
     - DROWSY and SLEEPB (input), VG (inout)
   * - icdr_cr_sw_4
     - the same without VVDD
     - DROWSY (input), VG (inout)
   * - icdr_foot_sw_4
     - the same without VVDD
     - VG (input)
   * - icdr_tap_aon
     - VDD and VPWR (primary_power), VSS and VGND (primary_ground)
     - none

VG is inout in the charge-recycling switches because PT drives it in drowsy.
Each virtual rail names the condition that turns it off and the supply it
comes from. VVDD is off while SLEEPB is high and comes from VDD, and VVSS is
off while VG is low and comes from VSS. Drowsy, where VG floats on VVSS, has no Liberty form, and the
switch benches judge it. The library's header gains voltage_map entries for
VDD, VSS, VVDD and VVSS only when a power cell is characterised, so the text
of the logic cells and of the header before them is unchanged.

One deck for each switch and corner takes each control pin in turn through a
rising and a falling straight ramp at the kit's third slew (0.0531 ns at tt,
0.0794 ns at ss). Every other port is held at its active-mode level: VDD and
VPB at VDD, VSS and VNB at 0, VVDD at VDD, VVSS at 0, SLEEPB and DROWSY low
and VG high. Each edge's capacitance is the pin source's charge over its half
window divided by VDD, and capacitance is the mean of rise and fall. The
poly gates of a wide switch charge through their own resistance, and SLEEPB
of the LLCR switch settles with a time constant near 0.25 ns. With the logic
cells' window (0.5 ns after the ramp) the last 0.25 ns of its rise still
carried 1.2% of the charge and the run stopped, so a switch's half window
runs 2 ns past the ramp. In the run below the largest such share was 0.002%.
The tap has no signal pin and gets no deck, but its netlist's ports are
still checked against the table.

``make lib`` on 2026-12-19 gave these figures, in fF:

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Rise, tt
     - Fall, tt
     - Rise, ss
     - Fall, ss
   * - icdr_llcr_sw_4
     - DROWSY
     - 0.777
     - 0.778
     - 0.762
     - 0.763
   * - icdr_llcr_sw_4
     - SLEEPB
     - 40.41
     - 40.41
     - 39.89
     - 39.89
   * - icdr_llcr_sw_4
     - VG
     - 13.80
     - 13.80
     - 13.42
     - 13.42
   * - icdr_cr_sw_4
     - DROWSY
     - 0.782
     - 0.783
     - 0.767
     - 0.767
   * - icdr_cr_sw_4
     - VG
     - 13.60
     - 13.60
     - 13.21
     - 13.22
   * - icdr_foot_sw_4
     - VG
     - 13.07
     - 13.07
     - 12.64
     - 12.64

The whole run, with the logic cells, has 16 decks. Two runs on 8 workers
took 59.1 s and 46.8 s, of which each LLCR deck took 25 to 35 s and each
other switch deck 8 to 12 s.

Power-switch attributes
~~~~~~~~~~~~~~~~~~~~~~~

Liberty has attributes for power switches that OpenSTA and Yosys may or may
not know, and sign-off's liberty check wants both tools to read the library
with no warning at all. We wrote each attribute into a library of its own,
with the LLCR switch and the tap, and read it with OpenSTA 3.1.0
(``read_liberty``) and Yosys 0.69 (``read_liberty -lib``).

.. list-table::
   :header-rows: 1
   :widths: 34 26 20 20

   * - Attribute
     - Where
     - Printed
     - Kept
   * - ``switch_cell_type : coarse_grain``
     - each switch
     - nothing
     - yes
   * - ``pg_type : internal_power`` and ``internal_ground``
     - VVDD, VVSS
     - nothing
     - yes
   * - ``direction : output``
     - VVDD, VVSS
     - nothing
     - yes
   * - ``switch_function``
     - VVDD ("SLEEPB"), VVSS ("!VG")
     - nothing
     - yes
   * - ``pg_function``
     - VVDD ("VDD"), VVSS ("VSS")
     - nothing
     - yes
   * - ``switch_pin : true``
     - SLEEPB, VG
     - nothing
     - yes
   * - ``always_on : true``
     - SLEEPB, VG
     - nothing
     - no
   * - ``dont_touch : true``, ``dont_use : true``
     - each switch
     - nothing
     - no

Neither tool printed anything for any of them, so no attribute was left out
for a warning. Silence does mean acceptance here. With a pg_type of
``bogus_power`` OpenSTA printed ``Error: 1291 ... unknown pg_type``, and with
a pin direction of ``sideways`` OpenSTA printed
``Warning 1240 ... unknown port direction`` and Yosys printed
``ERROR: Missing or invalid direction for pin VG``. We left out always_on
because the control pins already belong to VDD and VSS, which never switch
off, so it would add nothing. We left out dont_touch and dont_use because
they steer a flow rather than describe the cell, and the block places its
switches and taps itself. The full libraries of the run above read with no
output from either tool.

Verilog delays
--------------

The specify block of each logic cell's Verilog model is written by
``tclsh char/specify.tcl LIB IN OUT`` from the typical-corner Liberty,
interpolated at an input slew of 0.05 ns and a load of 0.02 pF. The line
above the block says so. ``make verilog`` writes the models into build/views,
``make update-views`` copies them into cells/, and the rebuilt check compares
the two.

Run time
--------

``make bench-char`` characterises the library at both corners into
build/bench and then runs the comparison with the kit's cells. On 2026-12-19,
on 8 workers of an 8-core machine and started when no other ngspice or
signoff run was in progress, the whole target took 126 s of wall time with the
two extractions. Its first command printed
``char: 16 decks on 8 workers in 49.2 s`` and wrote Liberty equal byte for
byte to the committed files. The four leakage decks took 7.0 to 9.2 s each,
the six arc decks 22.5 to 33.8 s, the NAND2 arcs being the slowest at both
corners, the two LLCR switch decks 26.0 and 28.9 s and the four other switch
decks 6.8 to 10.3 s. The four-cell comparison run printed
``char: 20 decks on 8 workers in 71.0 s``. Before the switches joined the
table and while the logic cells' pfets were still W 1.0, the same two runs
took 52.4 s for 10 decks and 93.1 s for 20. The plan's budget is 10 minutes on
8 cores for the characterisation of all of release 1.

Against sign-off
----------------

``signoff run signoff/icdrowse.toml`` (signoff 1.6c, in ``make signoff`` on
2026-12-19, on the Liberty and views that ``make`` had just written) passed
every item of logic, liberty, arcs and rebuilt for both cells at both
corners. The checks stay open only for the cells that are not drawn yet. The
arcs check drew its own grid points and bends and agreed with the tables
within 0.22% on delays and 0.79% on slews, as its report's four-digit figures
give them. Its leakage items give ngspice's figure at its configured gmin and
at 1e-15. For icdr_inv_1 these are:

.. list-table::
   :header-rows: 1

   * - Corner
     - State
     - Liberty (pW)
     - sign-off at 1e-15 (pW)
     - sign-off at its gmin (pW)
   * - tt_025C_1v80
     - !A
     - 1.996
     - 1.996
     - 5.233
   * - tt_025C_1v80
     - A
     - 229.1
     - 229.1
     - 232.4
   * - ss_100C_1v60
     - !A
     - 13.95
     - 13.95
     - 16.5
   * - ss_100C_1v60
     - A
     - 1580
     - 1580
     - 1582

The state !A, where the lvt nfet is off, is small enough that a gmin of
1e-12 adds to it visibly, which is why our decks set 1e-15.

Cross-checks
------------

tests/crosscheck.test compares one figure of each kind in the committed tt
Liberty of icdr_inv_1 with a second, separately written simulation of the
extracted netlist. Its decks are in tests/cases/crosscheck. The delay and
slew deck drives a PWL ramp through one whole cycle at a 0.2 ps step, at the
grid point of 0.0531 ns and 25.4 fF. The capacitance deck charges and
discharges the input from a constant 1 uA and times the swing. The leakage
deck holds the single off transistor of each state, and the energy figure
comes from the whole cycle's supply energy less the load's CV2 and the
leakage. The figures below are from ``make test`` in the CI run of commit
e5ef6f9 on 2026-12-20, on the RC netlist and the Liberty made from it, in
which all 17 tests passed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty
     - Second simulation
     - Tolerance
   * - cell_fall
     - 125.738 ps
     - 125.749 ps
     - 2%
   * - cell_rise
     - 257.261 ps
     - 257.265 ps
     - 2%
   * - fall_transition
     - 140.103 ps
     - 140.096 ps
     - 3%
   * - rise_transition
     - 345.111 ps
     - 345.107 ps
     - 3%
   * - rise_capacitance of A
     - 1.8306 fF
     - 1.8304 fF
     - 2%
   * - fall_capacitance of A
     - 1.8304 fF
     - 1.8294 fF
     - 2%
   * - leakage, state A (the pfet off)
     - 229.14 pW
     - 229.14 pW
     - 10%
   * - leakage, state !A (the lvt nfet off)
     - 1.9963 pW
     - 1.9962 pW
     - 10%
   * - rise_power plus fall_power
     - 4.868 fJ
     - 4.868 fJ
     - 10%

Rise and fall differ by 51.1% of the rise there, so a swapped edge fails the
delay test, and the suite asserts that it does. With the output held at VDD
the same capacitance deck reads 14.88% low, which shows that the test sees
the Miller charge. The off devices give the same leakage at gmin 1e-18 as at
1e-15 within 0.2%, the change being the 1.8 fA that gmin 1e-15 carries at
1.8 V, so the Liberty's leakage has converged in gmin.

Signoff's arcs check does not simulate a switch, so the same file also
charges and discharges VG of the extracted icdr_llcr_sw_4 at tt from a
constant 10 uA in active mode and times the swing. Against the Liberty of
the ``make lib`` run in the section on switches it read 13.731 fF for the
rise (Liberty 13.803 fF, -0.52%) and 13.687 fF for the fall (Liberty
13.803 fF, -0.84%), inside its 3% tolerance. The deck reads a little low
because it stops when the pin reaches the rail, while the gates behind VG's
wiring still lag. Half and twice the Liberty's figure both fail, and the
suite asserts that they do.

tests/char.test holds the characteriser's own behaviour: every limit just
inside and just past, the slowest side state in both orders, missing,
garbled and NaN measures, a deck that ngspice rejects and a missing netlist.
For the switches and the tap it holds a netlist's ports against the table,
the capacitance deck's levels and window, the capacitance and settling limits
just inside and just past, missing and garbled logs, netlists and LEFs, the
Liberty text of the LLCR switch and of the tap, and one whole run of
char/char.tcl on a switch made of two plain capacitors.
tests/specify.test does the same for the Verilog writer.

Gated libraries
---------------

A cell in an island switches between virtual rails, so its delay includes
the drop across the switch. The gated libraries (lib/icdrowse_llcr__CORNER.lib
and its CR and footer twins) hold icdr_inv_1 and icdr_nand2_1 characterised
that way. In every deck the cell's VPWR and VGND (VGND alone on the CR and
footer islands, whose cells take VPWR from VDD) reach the true supplies
through the switch's extracted netlist in active mode, and a capacitor on
each virtual rail stands for the rest of the island. The cell's wells stay on
VPB and VNB, which are the true rails, and the switch's own VDD and VSS are
those same nodes, so the supply current that the deck reads includes the
switch's. One cell switches at a time, as a stage of a chain or ring does.

The set-up lives in one place, the switch's signoff configuration
(signoff/icdrowse_llcr.toml, icdrowse_cr.toml and icdrowse_foot.toml).
``tclsh char/char.tcl -gated signoff/icdrowse_llcr.toml`` reads its
``fixture`` lines, the rails that its ``bias`` leaves open, the switch netlist
in ``spice.include`` and each corner's rail capacitances in ``params``, and
pastes them into its decks, so that signoff's re-simulation and our tables
see the same circuit. ``make gated`` writes the three libraries into
build/lib and ``make update-gated`` copies them into lib/.

The rail capacitance is what the extracted island holds on each virtual rail
beyond its switch. The characteriser measures it in an extra deck at each
corner: the island at its active operating point and the switch alone are
each driven by an AC current on one rail at a time, and the capacitance is
read from the imaginary part of the admittance at 1 GHz. The run stops if the
configuration's value is more than 1% away. The extracted wiring alone is a
third of it or less (18.9 fF on VVSS of the LLCR island). The rest lies in
the island's other devices, whose junction and gate capacitance the device
models carry.

.. list-table:: Rail capacitance (fF), island less its switch at 1 GHz
   :header-rows: 1

   * - Switch
     - Rail
     - tt_025C_1v80
     - ss_100C_1v60
   * - LLCR
     - VVDD
     - 87.9
     - 91.1
   * - LLCR
     - VVSS
     - 62.3
     - 62.7
   * - CR
     - VVSS
     - 62.6
     - 63.4
   * - footer
     - VVSS
     - 63.4
     - 64.2

A second method, in tests/gated.test, holds each rail with a source that
steps by 10 mV while the switch is off and counts the charge that the island
takes beyond the switch alone. At tt it read 82.5 fF on VVDD and 67.6 fF on
VVSS of the LLCR island, within 8% of the table (and 67.6 fF on VVSS of the
CR island in a one-off run of the same deck, 2026-12-20). The two differ in the switch's state and in bandwidth, and the
test allows 15%.

The cells are characterised on the netlists that ``signoff extract`` writes
with their wiring resistance (``parasitics = "rc"`` in
signoff/icdrowse.toml), as the islands are. On the C-only netlists the
ideal-rail Liberty timed the LLCR island's chain on ideal rails at 0.733 ns
against 0.836 ns simulated (12%), and a chain of sixteen lone cells' RC
netlists with the island's wire loads took 0.808 ns (tt, one-off decks of
2026-12-20). The ideal-rail library is therefore characterised on the RC
netlists as well, and signoff's pex gives the same netlists to its arcs
check. The figures of the sections above that name runs of 2026-12-19,
and doc/kit_comparison.rst, come from the C-only netlists.

A gated deck is about 25 times as slow as an ideal one on the LLCR switch
(53 devices and 566 wiring resistors). The gated decks use KLU, which gave
the same delays to ten digits in 60% of the time, and half the ideal decks'
time points, which moved no delay or transition by more than 0.31 ps at
seven points across the LLCR inverter's grid at tt. The ideal-rail library
took 330 s of CPU on 8 workers beside other jobs, and in ``make gated`` on six
workers beside a two-core CI run the gated ones took 2293 s (LLCR), 727 s
(CR) and 689 s (footer), 420, 152 and 138 s of wall time, and wrote files
equal byte for byte to the committed ones (2026-12-20). The plan gives the
gated libraries and their configurations 600 s of CPU on two cores, so CI
does not characterise them: each gated configuration's rebuilt check finds
no fresh file there and stands in signoff/pending. In CI the committed files
are judged by signoff's logic, liberty and arcs in each gated configuration
and by the chain benches below.

What the gated tables leave out:

- Gates that switch together. Four gates falling at once into 10 fF each
  drop the rail by 4% of VDD, and the rated-load rows of the mode walk
  judge that case, with its delay penalty, on the extracted islands.
- The package. The decks hold the true rails ideal, as the ideal-rail
  library does.
- The island's own extraction. The same cell extracted in the island and
  alone is not the same netlist, and a chain of lone cells runs 3.5% faster
  than the island's chain on ideal rails (below).
- Anything but active mode. The gated tables time logic in an awake island;
  drowsy and sleep have no timing.

Their leakage and energy count the switch's current as well, which an island
draws once and not once for each cell. In active mode it is small: the
inverter's cell_leakage_power at tt is 115.68 pW in the LLCR library against
115.57 pW in the ideal-rail one.

Against sign-off, gated
~~~~~~~~~~~~~~~~~~~~~~~

Each gated configuration is of kind ``models``: it lists the two cells with
the netlists of build/extracted, the switch's netlist in ``spice.include``,
the fixture and the open rails, and the gated library at each corner.
signoff's logic, liberty and arcs check the cells with the switch in place,
and its arcs check also compares one point between grid points. In the CI
run of commit 55f436c (2026-12-20, signoff 1.6c) all three passed logic (8
items), liberty (22) and arcs (70), in 2 to 7 s a check, and ended OPEN on
their rebuilt rows alone. The closest arcs item was the inverter's fall at ss on the
LLCR library, between points at an input slew of 3.99 ns and 29.1 fF, where
the table gave 900.1 ps against 946.2 ps in ngspice, 4.9% short. That point
lies in a table cell that an added slew and an added load split, whose
centre the characteriser does not simulate (Index points).

The chains
~~~~~~~~~~

Each island has a chain bench (benches/chain.tcl, as chain_llcr, chain_cr
and chain_foot in signoff/icdrowse.toml) that runs on signoff's RC netlist
of the island at each corner. It simulates the 16-stage chain from CI to CO
in active mode, CI rising and then falling 3 ns later from a straight ramp
of 0.05 ns (20 to 80%), once through the switch and once with the virtual
rails held at the true ones. CO carries only its own wiring. OpenSTA then
times the same path from a structural Verilog of the chain with each net's
wire load taken from the island's extraction, less the cells' own pieces
of that net, which the tables and the pin capacitance carry already. The
bench prints:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - gated_error_pct
     - worst over both edges of OpenSTA with the gated library against the
       island, in % of the island's delay
   * - ideal_error_pct
     - the same with the ideal-rail library
   * - cost_error_pct
     - OpenSTA's gated less ideal delay against the island's less its
       ideal-rail delay, in % of the latter, worst edge
   * - ideal_rails_error_pct
     - the ideal-rail library against the chain on ideal rails
   * - chain_*_ns, ideal_rails_*_ns, sta_gated_*_ns, sta_ideal_*_ns,
       cost_*_ps, sta_cost_*_ps
     - the delays behind them, for each edge of CI

OpenSTA 3.1.0 still merges the slew of an arc that a constant disables into
its output's, which gave every rising stage the B pin's slew and timed the
chain 2% slow, so the script disables the B arcs as well as holding EN at 1.
The bench's step cap is 5 ps: against 0.5 ps it moved the LLCR chain's
delays at tt by 1.75 ps (0.2%) and the switch's cost by 0.077 ps (0.5%), at
a fifth of the CPU (one-off decks of 2026-12-20).

In ``signoff run signoff/icdrowse.toml`` of the CI run of commit e5ef6f9 on
2026-12-20 (signoff 1.6c, on six cores), every chain row was met:

.. list-table:: Chain benches, delays in ns and errors in %
   :header-rows: 1

   * - Island, corner
     - Island (rise, fall)
     - Ideal rails
     - Gated Liberty
     - Ideal Liberty
     - gated_error_pct
     - ideal_error_pct
     - cost_error_pct
   * - LLCR, tt
     - 0.8528, 0.8603
     - 0.8377, 0.8451
     - 0.7982, 0.8062
     - 0.7830, 0.7909
     - 6.41
     - 8.19
     - 1.16
   * - LLCR, ss
     - 1.3162, 1.3192
     - 1.2916, 1.2947
     - 1.2061, 1.2096
     - 1.1824, 1.1860
     - 8.36
     - 10.16
     - 3.58
   * - CR, tt
     - 0.8452, 0.8525
     - 0.8375, 0.8450
     - 0.7902, 0.7976
     - 0.7830, 0.7909
     - 6.52
     - 7.37
     - 11.54
   * - CR, ss
     - 1.3050, 1.3078
     - 1.2913, 1.2945
     - 1.1949, 1.1974
     - 1.1824, 1.1860
     - 8.44
     - 9.39
     - 13.37
   * - footer, tt
     - 0.8452, 0.8525
     - 0.8374, 0.8449
     - 0.7902, 0.7975
     - 0.7830, 0.7909
     - 6.51
     - 7.36
     - 11.71
   * - footer, ss
     - 1.3050, 1.3077
     - 1.2913, 1.2945
     - 1.1949, 1.1974
     - 1.1824, 1.1860
     - 8.44
     - 9.39
     - 13.49

The switch costs the chain 15.1 to 15.2 ps at tt and 24.5 to 24.6 ps at ss
on the LLCR island, about 1.8% of its delay, and half that on the CR and
footer islands, whose cells take VPWR from VDD. The gated tables give 15.2 to
15.3 ps and 23.6 to 23.7 ps for the LLCR chain, and 6.7 to 7.2 ps and 11.5 to
12.5 ps for the others. The ideal-rail library misses the island by 10.2% at
ss on the LLCR chain, where the gated one misses by 8.4%. The first CI run
of this work (commit 55f436c, with a 2 ps step cap and edges 5 ns apart)
gave every error within 0.6 points of these.

Most of the error that both libraries share is not the switch's. A chain of
sixteen lone cells' RC netlists with the island's wire loads on ideal rails
took 0.8077 and 0.8153 ns at tt and 1.2455 and 1.2489 ns at ss (one-off decks
of 2026-12-20), so the tables time a chain of their own cells 3.1% short at tt
and 5.1% short at ss. The chain's inputs are the previous stages' outputs,
not straight ramps, and the next stage's input is no fixed capacitor. The
island's own extraction adds 3.5% at both corners (0.8362 against 0.8077 ns
at tt). Its group of four, on the other hand, came within 2.3% of the tables
on ideal rails (91.8 ps falling into 10.5 fF, where the table gives 93.9 ps).

In CI
~~~~~

Against the parts of the plan's two-core budget ("icdrowse architecture",
Budgets), each measured alone on 2026-12-20: the three gated configurations
took 29, 15 and 14 s of CPU (LLCR, CR, footer) against the 600 s of the gated
libraries and their configurations, whose characterisation CI leaves out.
The six chain runs took 217 s of CPU on one core (43 s for the LLCR chain at
tt, 27 s for the footer chain at ss) against the 400 s of the chain benches,
which icdr_chain_kit is still to join. The planted fault's build took 150 s
of CPU and its two chain runs 85 s, against the 600 s of all the planted
faults, which the walk's four faults already overran at the end of
release 1. tests/gated.test and tests/chain.test add 20 s of CPU to make
test.

The planted fault gated_llcr_ideal_rails (tests/faults) makes the
characteriser leave the LLCR library's rails ideal, and signoff's faults check
rebuilds that library at tt with ``make gated-llcr CORNERS=tt_025C_1v80``
and runs gated_cost_llcr, which the chain then misses at tt. In a one-off run
of the fault's patch and build on 2026-12-20 chain_llcr read cost_error_pct
99.97 at tt against at most 30; rebuilt at both corners, as in the CI run of
commit 55f436c, it also read 100.02 at ss.

tests/chain.test reads the Liberty a second way, with its own parser and
bilinear interpolation, and sums the chain's first two stages and then all
sixteen from it: the sums agree with OpenSTA's arrivals within 0.1 ps at tt
and ss, and a swapped edge table or doubled wire loads miss. The same file
covers the bench's net capacitances, wire loads, OpenSTA report reading,
settling and error figures, with the worst edge taken in both orders and a
missing or garbled library, netlist or report failing.
