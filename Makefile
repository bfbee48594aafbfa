# icdrowse: views from source, the tcltest suites and sign-off

$(if $(PDK_ROOT),,$(error PDK_ROOT names no process kit folder))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON ?= $(or $(PYTHON_EXE),python3)

CELLS := $(patsubst cells/%/,%,$(dir $(wildcard cells/*/*.tcl)))
VIEWS := build/views

.PHONY: all views update-views signoff lvtn9 test clean

all: views signoff

# every .mag and LEF, drawn afresh into build/views
views: $(foreach cell,$(CELLS),$(VIEWS)/$(cell)/$(cell).mag)

$(VIEWS)/%.mag: layout/template.tcl layout/draw.tcl
	@mkdir -p $(VIEWS)
	ICDR_DRAW=cells/$(notdir $*)/$(notdir $*).tcl ICDR_OUT=$(VIEWS) \
	    $(MAGIC) layout/draw.tcl </dev/null >$(VIEWS)/$(notdir $*).log 2>&1 \
	    || { cat $(VIEWS)/$(notdir $*).log; exit 1; }

.SECONDEXPANSION:
$(VIEWS)/%.mag: cells/$$(notdir $$*)/$$(notdir $$*).tcl

# copy fresh views over the committed ones
update-views: views
	for cell in $(CELLS); do \
	    cp $(VIEWS)/$$cell/$$cell.mag $(VIEWS)/$$cell/$$cell.lef cells/$$cell/; \
	done

signoff:
	signoff run signoff/icdrowse.toml

# lvtn.9 on the abutment array that signoff leaves
lvtn9:
	$(PYTHON) layout/lvtn9.py build/signoff/icdrowse/abutment/placed.gds

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
