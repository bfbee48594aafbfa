NAND2 islands
=============

An island is the test structure of one switch: a single 2.72 um row of
library cells whose met1 rails are the virtual rails of that switch. There
is one island for each switch, icdr_isl_llcr, icdr_isl_cr and icdr_isl_foot.
Each is a hierarchical Magic cell drawn by layout/island.tcl, which abuts
the library cells' own views and adds only wiring and labels in the top
cell, so the cells in the island are exactly the cells of the library.

The row holds, from left to right, a tap, the switch, a tap, fourteen stages
of the NAND2 chain, a tap, the last two stages, the group of four NAND2, the
latch and a closing tap. The chain is longer than the 28 um that two taps
may lie apart, so the third tap sits inside it.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Part
     - icdr_isl_llcr x (um)
     - icdr_isl_cr x (um)
     - icdr_isl_foot x (um)
   * - XT0, tap
     - 0.00
     - 0.00
     - 0.00
   * - XSW, switch
     - 0.92
     - 0.92
     - 0.92
   * - XT1, tap
     - 19.32
     - 8.74
     - 8.28
   * - XC0 to XC13, chain
     - 20.24
     - 9.66
     - 9.20
   * - XT2, tap
     - 46.00
     - 35.42
     - 34.96
   * - XC14 and XC15, chain
     - 46.92
     - 36.34
     - 35.88
   * - XG0 to XG3, group of four
     - 50.60
     - 40.02
     - 39.56
   * - XL0 and XL1, latch
     - 57.96
     - 47.38
     - 46.92
   * - XT3, tap
     - 60.72
     - 50.14
     - 49.68
   * - Width
     - 61.64
     - 51.06
     - 50.60

The widest gap between taps is 26.68 um, between XT1 and XT2 of every
island, so no device is more than 13.4 um from the centre of a tap. The drawing script
refuses a row whose taps lie more than 28 um apart or that does not start
and end in a tap.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Layer
     - Use
   * - CI, CO
     - met1
     - the chain's input (A of XC0) and output (Y of XC15)
   * - EN
     - met2
     - B of every chain stage; raising it with CI high makes all 16 stages
       fall at once
   * - GA, GB
     - met1, met2
     - the shared A and B of the group of four, the switch's rated load
   * - Y0 to Y3
     - met1
     - the group's outputs, each loaded with 10 fF by the walk
   * - Q, QB
     - met1
     - the latch's nodes, written and read by the walk's own switches
   * - VG, DROWSY, SLEEPB
     - met1
     - the switch's controls, as far as the switch has them
   * - VDD, VSS
     - met3
     - true supplies, straps joining the met2 strips of the switch and taps
   * - VVDD, VVSS
     - met1
     - the virtual rails (icdr_isl_cr and icdr_isl_foot have a true VDD
       top rail and so no VVDD port)

The behaviour in each island's Verilog is that of the powered island
(CO follows CI while EN is high, Y0 to Y3 are the NAND of GA and GB). The
structure is in the schematic, which instantiates the cells.

Wiring
------

The chain is wired on met1 in the top cell. A link leaves Y of one stage on
a pad low in the cell (y 0.6), climbs beside B of the next stage, crosses
over that B at y 1.58 and drops onto A. Where a tap lies between two stages
the link climbs inside the tap, left of its VSS pad and under its VDD pad.
EN runs on met2 through a via1 on every B and hops over the tap XT2 on met3,
because the tap's met2 strips fill its width. GB runs the same way through
the group, and GA runs on met1 above the B pads. The latch's QB crosses
straight between the pins, and Q returns over the top.

Two met3 straps join the met2 strips of the switch and the four taps, VSS
at y 0.1 to 0.7 and VDD at y 1.65 to 2.6, each through a via2 on every
strip. They carry no switched current, because the switch's own strips are
where the current leaves the island, but they keep the taps' wells on the
same nets as the switch.

The rails stop at the island's edges, so an island is placed alone. Each
.mag names its subcells without a folder, and signoff finds them through
the library's mag_path.

Checks
------

The islands are cells of the library configuration with ``row = false``.
In the run ``signoff run signoff/icdrowse.toml --only drc,lvs,pex,lef,original``
(signoff 1.6c) all three passed drc, lvs, pex, lef and original. LVS
matched 87, 86 and 85 devices after parallel devices were merged, and
extraction with resistance gave 1443, 989 and 968 resistors of wiring for
the LLCR, CR and footer-only islands. The configuration extracts the islands
with that resistance (``parasitics = "rc"``); the mode walk runs its rated
load and its wakes from sleep on that netlist and reduces it for its other
decks (doc/release1.rst). Each island's mode walk stands in for logic and
arcs, and an island needs no Liberty.
