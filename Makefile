# icdrowse: views from source, the tcltest suites and sign-off

$(if $(PDK_ROOT),,$(error PDK_ROOT names no process kit folder))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.tcl)))
VIEWS := build/views
# cells with Liberty, whose Verilog delays come from it
LOGIC := icdr_inv_1 icdr_nand2_1
CORNERS := tt_025C_1v80 ss_100C_1v60
SPECIFY_LIB := lib/icdrowse__tt_025C_1v80.lib

.PHONY: all views extract lib gated verilog block block-look update-views update-lib update-gated signoff lvtn9 \
    bench-char compare test clean

all: views lib verilog block signoff

# every .mag and LEF, drawn afresh into build/views, each from its cell's
# drawing script
views: $(foreach cell,$(CELLS),$(VIEWS)/$(cell)/$(cell).mag)

.SECONDEXPANSION:
$(VIEWS)/%.mag: layout/template.tcl layout/switch.tcl layout/draw.tcl cells/$$(notdir $$*)/$$(notdir $$*).tcl
	@mkdir -p $(VIEWS)
	ICDR_DRAW=cells/$(notdir $*)/$(notdir $*).tcl ICDR_OUT=$(VIEWS) \
	    $(MAGIC) layout/draw.tcl </dev/null >$(VIEWS)/$(notdir $*).log 2>&1 \
	    || { cat $(VIEWS)/$(notdir $*).log; exit 1; }

# an island is drawn from the library cells' fresh views
ISLANDS := $(filter icdr_isl_%,$(CELLS))
PARTS := $(filter-out $(ISLANDS),$(CELLS))
$(foreach island,$(ISLANDS),$(VIEWS)/$(island)/$(island).mag): layout/island.tcl \
    $(foreach cell,$(PARTS),$(VIEWS)/$(cell)/$(cell).mag)

# Verilog models with specify delays from the committed Liberty
verilog: $(foreach cell,$(LOGIC),$(VIEWS)/$(cell)/$(cell).v)

$(VIEWS)/%.v: $(SPECIFY_LIB) char/specify.tcl cells/$$(notdir $$*)/$$(notdir $$*).v
	@mkdir -p $(dir $@)
	tclsh char/specify.tcl $(SPECIFY_LIB) cells/$(notdir $*)/$(notdir $*).v $@

# the routed block: OpenROAD places and routes it on one thread, our own
# check holds its DEF to the island plan, and Magic streams the GDS
BLOCK := build/block
block: $(BLOCK)/6_final.gds

$(BLOCK)/6_final.odb: block/block.tcl block/rails.tcl block/plan.tcl block/defcheck.tcl \
    block/icdr_block.v $(foreach cell,$(PARTS),cells/$(cell)/$(cell).lef)
	@mkdir -p $(BLOCK)
	openroad -exit -no_init -threads 1 block/block.tcl >$(BLOCK)/openroad.log 2>&1 \
	    || { tail -n 40 $(BLOCK)/openroad.log; exit 1; }
	@grep '^block:' $(BLOCK)/openroad.log
	tclsh block/defcheck.tcl $(BLOCK)/6_final.def

$(BLOCK)/6_final.gds: $(BLOCK)/6_final.odb block/gds.tcl $(foreach cell,$(PARTS),cells/$(cell)/$(cell).mag)
	$(MAGIC) block/gds.tcl </dev/null >$(BLOCK)/gds.log 2>&1 || { tail -n 40 $(BLOCK)/gds.log; exit 1; }

# second look: the block's LLCR island extracted from its GDS, whose sleep
# current must match the cell-level island's within 10%
block-look: block
	signoff extract signoff/icdrowse.toml icdr_isl_llcr
	tclsh block/look.tcl

# the netlists that signoff simulates, and that the characteriser runs
extract:
	signoff extract signoff/icdrowse.toml $(LOGIC) icdr_llcr_sw_4 icdr_cr_sw_4 icdr_foot_sw_4 icdr_tap_aon \
	    $(ISLANDS)

# Liberty at every corner, characterised afresh into build/lib
lib: extract
	tclsh char/char.tcl -out build/lib

# A gated library through each switch, into build/lib. Each deck carries a
# switch's extracted netlist, so the three take several times the CPU that
# CI has for them, and CI leaves them to this target.
SWITCHES := llcr cr foot
gated: extract
	for switch in $(SWITCHES); do \
	    tclsh char/char.tcl -gated signoff/icdrowse_$$switch.toml -out build/lib -runs build/char_$$switch \
	        || exit 1; \
	done

# one gated library alone at CORNERS, into build/lib and lib/
gated-%: extract
	tclsh char/char.tcl -gated signoff/icdrowse_$*.toml -corners "$(CORNERS)" -out build/lib -runs build/char_$*
	for corner in $(CORNERS); do cp build/lib/icdrowse_$*__$$corner.lib lib/ || exit 1; done

# copy fresh views over the committed ones
update-views: views verilog
	for cell in $(CELLS); do \
	    cp $(VIEWS)/$$cell/$$cell.mag $(VIEWS)/$$cell/$$cell.lef cells/$$cell/; \
	done
	for cell in $(LOGIC); do cp $(VIEWS)/$$cell/$$cell.v cells/$$cell/; done

update-lib: lib
	mkdir -p lib
	for corner in $(CORNERS); do cp build/lib/icdrowse__$$corner.lib lib/; done

update-gated: gated
	for corner in $(CORNERS); do \
	    for switch in $(SWITCHES); do cp build/lib/icdrowse_$${switch}__$$corner.lib lib/ || exit 1; done; \
	done

# the library's configuration, then each gated library's
signoff:
	status=0; \
	for config in icdrowse $(foreach switch,$(SWITCHES),icdrowse_$(switch)); do \
	    signoff run signoff/$$config.toml || status=1; \
	done; \
	exit $$status

# lvtn.9 on the abutment array that signoff leaves
lvtn9:
	$(PYTHON) layout/lvtn9.py build/signoff/icdrowse/abutment/placed.gds

test:
	tclsh tests/all.tcl

# wall time of a whole characterisation and the kit comparison run
bench-char: extract
	signoff extract signoff/icdrowse.toml sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1
	tclsh char/char.tcl -out build/bench/lib -runs build/bench/char
	tclsh char/char.tcl -runs build/bench/kit -summary build/bench/compare.tsv \
	    -cells "icdr_inv_1 icdr_nand2_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1"

# doc/kit_comparison.rst from the last bench-char run; the options name that run
compare:
	tclsh char/compare.tcl -summary build/bench/compare.tsv \
	    -kit $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib -out doc/kit_comparison.rst \
	    -date 2026-12-19 -signoff 1.6c -closing "char: 20 decks on 8 workers in 71.0 s"

clean:
	rm -rf build
