Routed block
============

The routed block shows that the library's row cells place and route in a
real OpenROAD block, and that a gated island survives it with its rails
apart from the true supplies. It holds one island of each switch kind, each
with the cells of the drawn test island (a 16-stage NAND2 chain, a group of
four NAND2 and a latch, doc/islands.rst), and the drivers of the islands'
inputs on the true rails. The islands' controls (SLEEPB, DROWSY and VG, as
far as the switch has them) and outputs (CO, Y0 to Y3 and Q) are block
pins, and the drivers take the pins A to D. The netlist is
block/icdr_block.v.

``make block`` runs block/block.tcl in OpenROAD on one thread, holds the
written DEF to the floorplan with block/defcheck.tcl, and streams the GDS
with Magic (block/gds.tcl) from the DEF, our cells' .mag views and the
kit's GDS for the fill cells. The DEF, the database and the GDS go to
build/block/, and `[routed]` in signoff/icdrowse.toml names the database
and the GDS.

Floorplan
---------

The core is 152 sites by 9 rows of 2.72 um, and every island is one whole
row between two empty halo rows. Rows are made by our own script, so an
island row spans the island alone and a halo row does not exist. The
floorplan is block/plan.tcl, in database units.

.. list-table::
   :header-rows: 1
   :widths: 8 10 22 20 40

   * - Row
     - Faces
     - Use
     - Extent x (um)
     - Rails (lower, upper)
   * - 0
     - R0
     - always-on
     - 2.76 to 72.68
     - VSS, VDD (pdngen followpins)
   * - 1
     - MX
     - halo
     - none
     -
   * - 2
     - R0
     - LLCR island
     - 4.14 to 71.30
     - llcr_vvss, llcr_vvdd
   * - 3
     - MX
     - halo
     - none
     -
   * - 4
     - R0
     - CR island
     - 4.14 to 71.30
     - cr_vvss, VDD
   * - 5
     - MX
     - halo
     - none
     -
   * - 6
     - R0
     - footer-only island
     - 4.14 to 71.30
     - foot_vvss, VDD
   * - 7
     - MX
     - halo
     - none
     -
   * - 8
     - R0
     - always-on
     - 2.76 to 72.68
     - VSS, VDD (pdngen followpins)

Each island row starts and ends 1.38 um (three sites, the 1 um of the plan
rounded up to whole sites) inside the core edge, and nothing else shares
its row. tapcell places icdr_tap_aon at both ends of every row and 27.6 um
apart between them, so no device lies more than 13.4 um from a tap and the
LLCR switch (18.4 um) fits between two. Each island's cells are then put
into the free sites of its row from the left, the switch first and the
others in the order of their names, and fixed there. With the island and
halo rows blocked, OpenROAD places the twelve drivers in rows 0 and 8 (seven
and five). Its global placement runs the initial quadratic placement only,
because the Nesterov placement diverged (GPL-0305) with a dozen movable
cells among the fixed islands; detailed placement then legalises it.
Kit fill cells (sky130_fd_sc_hd__fill_1 to fill_8) close every gap, in the
islands too, where their VPWR and VGND join the island's rails.

Supplies
--------

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Part
     - Drawn by
     - Shape
   * - Followpins of rows 0 and 8
     - pdngen
     - met1, 0.48 um, VSS on the lower and VDD on the upper edge
   * - Straps
     - pdngen
     - met4, 1.6 um, pitch 27.6 um, VSS from x 9.66 and VDD from x 23.46
       um; met5, 1.6 um, pitch 13.6 um, which carries the VDD and VSS pins
   * - Island rails
     - block/rails.tcl
     - met1, 0.48 um, over the island's extent only, on the island's nets
   * - Island straps
     - block/rails.tcl
     - met3, 0.48 um, across each island row, VSS 0.34 um above its lower
       edge and VDD 0.34 um below its upper edge, with via2 onto every met2
       strip of the island's taps and switch and via3 onto each met4 strap
       of the same net that crosses the island
   * - Always-on tap ties
     - block/rails.tcl
     - via1 from each always-on tap's VDD strip onto its row's VDD rail and
       from its VSS strip onto the VSS rail

pdngen runs while the island rows are taken out of the database, so its
followpins stay in rows 0 and 8, and the island rows are made again after
it. Its voltage domains failed on a small island (PDN-0178, PDN-0179,
PDN-0113), so the islands' rails and straps are special wires of our own.
The met4 straps sit midway between tap columns. On an earlier pitch of
20.24 um a VDD strap fell on the taps at x 57.96 um of rows 0 and 8, where
pdngen's via stacks down to the VDD followpins covered the taps' VSS strips
and joined VDD to VSS; signoff's lvs of that block reported the short. The rail
procedures now refuse any met4 strap that crosses a tap's strip of the
other supply in an always-on row.

In the database each island's VVDD and VVSS are nets of their own
(llcr_vvdd, llcr_vvss, cr_vvss and foot_vvss), which take the VPWR and
VGND pins of every cell in the island's row and the switch's VVDD and VVSS.
The wells of every cell stay on VDD and VSS through the taps. The CR and
footer-only islands keep VDD on their upper rail, which the CR and footer
switches tie to their met2 VDD strips.

Size and run time
-----------------

The figures are from ``make block`` on 2026-12-20 (OpenROAD 26Q2, Magic
8.3.629), whose DEF was the same byte for byte on a second run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - Die
     - 75.44 by 29.92 um, 2257.2 um2
   * - Core
     - 69.92 by 24.48 um, 1711.6 um2
   * - Instances
     - 160: 66 icdr_nand2_1, 12 icdr_inv_1, one of each switch, 20
       icdr_tap_aon and 59 fill cells
   * - Wall time, OpenROAD
     - 2.4 s, of which routing 2.3 s
   * - Wall time, whole ``make block`` with the GDS
     - about 5 s

Checks
------

signoff's routed check (``signoff run signoff/icdrowse.toml``, signoff
1.6c, 2026-12-20) passed every drawn row cell as used as now drawn
(icdr_tap_aon, the three switches, icdr_nand2_1 and icdr_inv_1), lvs with
294 devices matched after parallel devices were merged, and Magic's and the
kit's KLayout drc with no violation. It took 17 s. icdr_a21oi_1,
icdr_vsense_1 and icdr_modedrv_1 are not drawn yet, so the check reports
them as missing layouts, and they stand in signoff/pending until they join
the block. signoff does not check the block's timing, antennas or density.

block/defcheck.tcl holds the DEF to the plan, because lvs of the block
cannot see a followpin that reaches into a halo and touches nothing. It
refuses a row where the plan has none or of another length, an instance in
a halo row or across an island's edge, an island row with no switch or two,
a met1 special wire off the row edges, a special net that the plan does not
name, and any met1 wire over an island's edge or its end halo that is not
the island's own rail, and it requires each island's two rails over its
whole extent. tests/block.test (34 cases) covers the plan's rules, the
nets of each pin, the special wires and this check, on a small hand-made
DEF in tests/cases/block.

Second look: the LLCR island out of the block
---------------------------------------------

block/look.tcl (``make block-look``) clips the LLCR island's row and half
of each halo row out of the block GDS with Magic's ``flatten -dobox``,
labels the island's 18 ports on the pins of its own cells (CI on A of
llcr_c0, VVDD on VVDD of llcr_sw, and so on), and extracts it without
capacitance. The extracted subcircuit must have the cell-level island's
ports in order, and each of VDD, VSS, VVDD and VVSS must reach a device
terminal. Where two port labels sit on one net, Magic warns that the ports
are electrically shorted and leaves one of them off the subcircuit's line,
which fails the port check; that was tried by labelling VVDD on a cell's
well, which is on VDD.

ngspice then takes a sleep operating point at tt (1.8 V, 25 C) of this
netlist and of the cell-level island's (``signoff extract`` of
icdr_isl_llcr), side by side on sources of their own, with SLEEPB high, VG
and DROWSY low, CI and GB high, EN and GA low, and the latch set on stored
1 from the rails of the walk's sleep. The current from VDD is read with
ground on VDD and the currents that leave by VSS and the controls with
ground on VSS, because the solver reads a source's current only as closely
as it settles the voltages around it. In the first try both were read with
ground on VSS, and the two sides differed by 0.85% (cell) and 1.2% (block).
The two readings must agree within 1%, and neither latch may sit on its
metastable point.

From ``make block-look`` on 2026-12-20:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Cell-level island
     - Block island
   * - Sleep current from VDD (pA)
     - 0.2045
     - 0.2046
   * - Current out by VSS and the controls (pA)
     - 0.2051
     - 0.2051
   * - VVDD in sleep (V)
     - 0.675
     - 0.675
   * - VVSS in sleep (V)
     - 0.157
     - 0.157

The block island sleeps 0.06% above the cell-level island, inside the 10%
that block/look.tcl allows, and its VVDD sits 1.13 V below VDD and its VVSS
0.157 V above VSS. A strap of either rail to its true supply would join two
ports of the extracted island, which the port check refuses (tests/look.test,
look-netlist-5, on a made-up netlist); no strapped block was routed.
tests/look.test (19 cases) covers the clip, the labels, the port check,
both references, the balance and the 10% bar on made-up values. The look
runs in CI after ``make``.
