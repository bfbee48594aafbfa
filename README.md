# icdrowse

icdrowse is a small SKY130 standard-cell library for charge-recycling power
gating. A gated island is a stretch of ordinary 2.72 um rows whose met1 rails
are virtual rails (VVDD and VVSS). A switch cell in the same row connects them
to the true supplies on met2: the low-leakage charge-recycling (LLCR) switch
has a pfet_01v8_hvt header and an nfet_01v8 footer whose gate VG is tied to
VVSS through a pass transistor, so that in drowsy mode the footer becomes a
diode and VVSS settles at a retention voltage V_cr. The plain CR switch has no
header, and the footer-only switch has no drowsy mode. The island's wells stay
on the true supplies through an always-on tap, and the gated logic uses
nfet_01v8_lvt with pfet_01v8.

Every view comes from text. Each cell has a Magic Tcl drawing script
(cells/NAME/NAME.tcl) built on the row template in layout/template.tcl, a CDL
schematic written apart from the layout and a Verilog model. Magic in batch
mode writes the .mag and the LEF from the drawing. The committed .mag and LEF are rebuilt in
every run and must equal the fresh ones.

## The row template

The template keeps our cells abutting the kit's sky130_fd_sc_hd cells: a
2.72 um height on 0.46 um unithd sites, met1 rails 0.48 um wide on the top and
bottom edges with li1 beneath and one mcon a site, the kit's n-well, and
full-width nsdm, psdm and npc bands written as Magic mask hints (Magic 8.3
saves a mask-hint property from Tcl with no value, so the template writes those
lines into the .mag text after the save). It checks every coordinate against
the 5 nm grid, every width against whole sites and every signal pin against
the li1 track grid, and it numbers the ports in the order of the .subckt line.
The .mag is saved from inside its output folder with a fixed timestamp, so two
drawings of one script give the same bytes.

Magic grows lvtn 0.18 um from each lvt gate. The template holds that lvtn
0.38 um from the hvtp of a kit neighbour (lvtn.9, which starts at y 1.25 across
the neighbour's width) and 0.19 um off the rail. The second limit is ours: an
lvtn that reaches the rail meets the lvtn of a flipped row at every site
offset, and where two of our cells sit diagonally the two shapes touch at one
corner, which KLayout's deck reports as lvtn.1a and lvtn.2. A full-width lvtn
band on the rail, as the plan first had, failed the abutment check exactly so.
The kit's KLayout deck does not check lvtn.9 at all, so layout/lvtn9.py
measures it on the abutment array that signoff leaves.

Every kit cell, fills included, carries hvtp from y 1.25 to its top edge.
A cell of ours without hvtp there lets two kit cells placed diagonally across
it meet at one hvtp corner (hvtp.1, hvtp.2; design review row P2), so every
cell carries hvtp to its top edge across its full width. The switches and the
tap take the kit's band. The logic cells, whose pfets are standard-Vt, take a
0.38 um band and keep their pfet gates 0.18 um below it (hvtp.4), which the
template checks for every hvtp hint. True supplies run as met2 strips over
the cell's height on the met2 tracks, with via1 as Magic draws it.

## Cells

| Cell | Function | Sites | Area (um2) | Kit area (um2) | Checks that pass |
| --- | --- | --- | --- | --- | --- |
| icdr_inv_1 | Y = !A | 3 | 3.7536 | 3.7536 (inv_1) | drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, rebuilt; gated logic, liberty, arcs |
| icdr_nand2_1 | Y = !(A & B) | 4 | 5.0048 | 3.7536 (nand2_1) | drc, abutment, lvs, pex, lef, original, routed, logic, liberty, arcs, rebuilt; gated logic, liberty, arcs |
| icdr_foot_sw_4 | footer switch | 16 | 20.019 | | drc, abutment, lvs, pex, lef, original, routed, liberty, switch bench, rebuilt |
| icdr_cr_sw_4 | CR switch | 17 | 21.27 | | drc, abutment, lvs, pex, lef, original, routed, liberty, switch bench, rebuilt |
| icdr_llcr_sw_4 | LLCR switch | 40 | 50.048 | | drc, abutment, lvs, pex, lef, original, routed, liberty, switch bench, rebuilt |
| icdr_tap_aon | always-on well tap | 2 | 2.5024 | 2.5024 (tap_2) | drc, abutment, lvs, pex, lef, routed, liberty, rebuilt |
| icdr_isl_llcr | LLCR test island | 134 | 198.46 | | drc, lvs, pex, lef, original, mode walk, rebuilt |
| icdr_isl_cr | CR test island | 111 | 164.61 | | drc, lvs, pex, lef, original, mode walk, rebuilt |
| icdr_isl_foot | footer-only test island | 110 | 163.14 | | drc, lvs, pex, lef, original, mode walk, rebuilt |

The logic cells have two kinds of Liberty, each at tt_025C_1v80 and
ss_100C_1v60, characterised by char/char.tcl on their extracted RC netlists.
lib/icdrowse__CORNER.lib is on ideal rails. lib/icdrowse_llcr__CORNER.lib,
lib/icdrowse_cr__CORNER.lib and lib/icdrowse_foot__CORNER.lib are the gated
libraries, in which the cell's virtual rails reach the true supplies through
that switch's extracted netlist with the island's rail capacitance, for
timing logic inside an island. Each gated library has a signoff
configuration of its own (signoff/icdrowse_llcr.toml and its twins) whose
logic, liberty and arcs checks re-simulate it with the switch in place, and
the chain benches time each island's 16-stage chain from both libraries
against the extracted island (doc/characterisation.rst, Gated libraries).

The switches and the tap are described in doc/switches.rst, with the
derivation of the switch bench's limits. A switch has no logic, so its bench
(benches/switch_*.sp, on the extracted switch at both corners) stands in for
the logic and arcs checks: NST and PST on-resistance, the sleep current
against the rated load's leakage, and V_cr on a leakage load that stands in
for an island. The tap has no device to compare, so the original check passes
it by. It is the library's tap (`tap` in signoff/icdrowse.toml), so every row
cell is judged between our taps.

The islands (doc/islands.rst) are one row each of a switch, four taps, a
16-stage NAND2 chain, a group of four NAND2 and a latch, drawn by
layout/island.tcl from the library cells' own views. They are blocks
(`row = false`), and the mode walk (benches/walk.tcl) stands in for their
logic: it takes each extracted island through active, drowsy, active,
sleep, active, sleep, drowsy and active at tt and ss with the package model,
and prints the release-1 figures. The islands are extracted with their
wiring resistance; the walk runs the rated load and the wakes from sleep on
that netlist and every other deck on one it reduces from it, compared with
the full one at tt. Its sleep and active currents are the whole current
from VDD, the VG driver's and the n-well diode's included, the sleep current
read with ground moved to VDD and balanced against the current out by VSS.
The walk also reads the noise margins of a chain stage in drowsy, with the
switch in place and with its rails held, and in active, and takes each
sleep current apart into the model currents of every device, where it
enters from VDD and where it leaves by VSS. Every release-1 row is met at
both corners; doc/release1.rst gives the figures and the run that made
them, and sets them beside the paper that the LLCR switch comes from.

Seven planted faults, each a patch in tests/faults named by a [[fault]]
entry in signoff/icdrowse.toml, run in signoff's faults check on every
sign-off: PT deleted from the LLCR and from the CR switch, VVDD and VVSS of
the LLCR island strapped to the true rails, once in the layout alone and
once in layout and schematic, and the LLCR gated library characterised on
ideal rails. In the whole `signoff run` of the CI run named in
doc/release1.rst the first six each failed the row it names (vcr, lvs or
sleep_ratio_llcr_tt), and the check took 412 s on six cores
(doc/release1.rst, Planted faults). In the CI run of commit e5ef6f9 all
seven were caught, the last by gated_cost_llcr (99.97% at tt against at
most 30), in 501 s on six cores.

The routed block (doc/block.rst) places and routes one island of each
switch kind, with the cells of the drawn islands, and the drivers of their
inputs on the true rails, in OpenROAD (block/block.tcl, `make block`). Each
island is one whole row between empty halo rows, and its rails, the
islands' supply straps and the always-on taps' ties are special wires of
our own (block/rails.tcl), held to the halo rules by block/defcheck.tcl.
signoff's routed check passes it for every drawn row cell. The block's
LLCR island, extracted from the block GDS, sleeps at 0.2046 pA at tt against
0.2045 pA on the cell-level island (`make block-look`, 2026-12-20).

Areas are the lvs figures CELL.area_um2. For a row cell that is its place
in the row, and for an island its drawn extent, which comes to (W + 0.38)
by 3.2 um for each of the three. The check results are those of
`signoff run signoff/icdrowse.toml` (signoff 1.6c, in `make` on 2026-12-19,
and for the islands and the routed check on 2026-12-20), which ends in
SIGNOFF OPEN. The same run gives 0.4787 um as the smallest lvtn
to hvtp distance on its abutment array (`make lvtn9`), which is the hand figure
for icdr_inv_1: its lvtn corner lies 0.435 um in from the edge and 0.20 um
below a neighbour's hvtp, and hypot(0.435, 0.20) is 0.4787 um. Every cell,
row and part of the plan that is not built yet stands in signoff/pending.

Both cells have Liberty at tt_025C_1v80 and ss_100C_1v60 from our own
characteriser (doc/characterisation.rst). At an input slew of 50 ps into
20 fF the committed Liberty gives these figures, interpolated in its tables as
char/specify.tcl does for the Verilog delays. That Liberty was written by
`tclsh char/char.tcl -out build/lib` in `make` on 2026-12-19, and
`make bench-char` on the same day wrote it again byte for byte. The mean
leakage is the Liberty's cell_leakage_power, the mean over the input states.
doc/kit_comparison.rst sets our own decks' figures at the same point beside
the kit's cells, and they differ from these delays by at most 0.21 ps.

| Cell | Corner | Rise delay (ps) | Fall delay (ps) | Input cap. (fF) | Mean leakage (pW) |
| --- | --- | --- | --- | --- | --- |
| icdr_inv_1 | tt | 192.8 | 96.0 | 1.83 | 116 |
| icdr_inv_1 | ss | 252.5 | 144.4 | 1.80 | 797 |
| icdr_nand2_1 (A) | tt | 195.6 | 143.4 | 1.87 | 116 |
| icdr_nand2_1 (A) | ss | 256.2 | 237.6 | 1.84 | 797 |

At tt the gated logic's standard-Vt pfets leak 21.9 to 57.7 times as much as
the kit's hvt pfets in the state where they are off. Each ratio is the
leakage of that state in lib/icdrowse__tt_025C_1v80.lib over the leakage of
the same state in the kit's sky130_fd_sc_hd__tt_025C_1v80.lib: 229.1 pW over
10.46 pW for icdr_inv_1 against sky130_fd_sc_hd__inv_1 with A high, and
458.3 pW over 7.94 pW for icdr_nand2_1 against sky130_fd_sc_hd__nand2_1 with
A and B high. Our own decks give the kit's cells less leakage than the kit's
Liberty does, and in the decks of doc/kit_comparison.rst the ratio is 84.5
for both cells. With the pfets at W 0.675 the rise no longer gains on the
kit's cells: in the same decks our cell_rise is 0 to 2% longer at tt and 1 to
3% shorter at ss. In sleep the island's switch cuts the leakage path.

icdr_inv_1 (nfet_01v8_lvt W 0.5, pfet_01v8 W 0.675) fits the kit's three sites.
icdr_nand2_1 (two nfet_01v8_lvt W 0.5 in series, two pfet_01v8 W 0.675 in
parallel) takes four sites, a third more than the kit's nand2_1. Three sites
leave each lvt gate at most 0.435 um from a side edge, and then lvtn.9 allows
an lvtn top no higher than y 0.968, so the gate may reach y 0.788. With the
lvtn held 0.19 um off the rail the gate starts at y 0.37, which leaves 0.418 um
of width, under the 0.42 um below which nfet_01v8_lvt has no model. The nfet
width of both cells (0.5 um) is set by the same floor at the bottom and by the
nsdm band (top at y 1.015) and the poly contact spacing at the top. The pfets
were W 1.0 until the logic cells took the 0.38 um hvtp band along their top
edge (design review row P2). The band starts at y 2.34 and hvtp.4 keeps a pfet
gate 0.18 um below it, so the pfet gates now run from y 1.485 to 2.16.

## Set-up and use

    make test    # the tcltest suites
    make         # every view from source, Liberty from ngspice, the routed block, then signoff run

`make update-views` copies freshly drawn views and Verilog models over the
committed ones, `make update-lib` does the same for the ideal-rail Liberty,
`make gated` and `make update-gated` characterise the gated libraries and
copy them (CI does not: they take several times its CPU budget), and
`make lvtn9` runs the lvtn.9 check after a sign-off run. `make block`
places and routes the block alone, and `make block-look` compares its LLCR
island with the cell-level one. The characteriser
runs ICDR_JOBS ngspice workers at once (default: `nproc`). `make bench-char`
times a whole characterisation and runs our cells and the kit's through the
same decks, and `make compare` writes doc/kit_comparison.rst from that run.
CI runs `.ci/run`, which installs what it needs, runs `make test` beside
`make views lib verilog block`, then `make signoff` (the library's
configuration and each gated library's), `make lvtn9` and
`make block-look`. On a clean clone with an empty
HOME on 2026-12-20, commit 82d84cb took 1355 s on six of this machine's
cores (`taskset -c 2-7`) and 3631 s on two (`taskset -c 0,1`, so that
`nproc` says 2): 60.5 minutes, 31 s over the 60 that CI may take. Its
faults check took 1684 s of that, where the same faults took 1486 s in the
two-core run of commit e5ef6f9 (3626 s in all, with the test suite still
run before the build). The planted faults on short benches are where the
time is to be won back, and signoff/pending holds the overrun until then.
Commit b7422c8, before the gated libraries and chains, had taken 3106 s.
doc/release1.rst, CI budget, gives each part's share at release 1, and
doc/characterisation.rst (Gated libraries, In CI) what this work adds.

The project needs these tools on the PATH: `signoff` (the project's sign-off;
its last line is the verdict, and only SIGNOFF PASS is signed off), Magic,
Netgen, ngspice, KLayout (with its Python module), OpenROAD, and tclsh with
tcllib. PDK_ROOT must name the folder that holds sky130A.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| cells/ | one folder for each cell: drawing, .mag, CDL, LEF, Verilog |
| layout/ | the row template, the switch columns, the islands, the batch driver and the lvtn.9 check |
| benches/ | the switch benches, the islands' mode walk and their chain benches |
| block/ | the routed block: netlist, floorplan, OpenROAD flow, island rails, DEF check, GDS writer and the second look at its LLCR island |
| signoff/ | the library's configuration, one for each gated library, the specification limits and the pending list |
| char/ | the characteriser, its cell table, the Verilog delay writer, and the ngspice worker pool and log parser that the mode walk shares |
| lib/ | ideal-rail and gated Liberty at tt_025C_1v80 and ss_100C_1v60, written by the characteriser |
| doc/ | the design review table, the switches, the islands, the routed block, the release-1 results, the characterisation notes and the kit comparison |
| tests/ | tcltest suites, with their inputs in tests/cases, and the planted faults' patches in tests/faults |
