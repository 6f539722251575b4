CELLS := cccii gain_mirror rx_dac ofs_dac bias_dist
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all schematics trim plots test pytest signoff clean

all: $(NETLISTS)

# SCHEMATICS
schematics: $(CELLS:%=xschem/%.sch)

xschem/%.sch: xschem/%.py xschem/schematic.py
	$(PYTHON) $<

# NETLISTS
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* (see build/$*.xschem.log)"; exit 1; }

# TRIM AND TESTS
trim: all
	$(PYTHON) -m trim --corner tt

# The datasheet's plot: five trims outside CI, about 3 minutes.
plots: all
	$(PYTHON) doc/plots.py

pytest: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest signoff

clean:
	rm -rf build
