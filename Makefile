CELLS := cccii gain_mirror rx_dac ofs_dac bias_dist
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
LIMITS := $(wildcard signoff/*.limits.toml)

NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all schematics trim test pytest signoff clean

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

clean:
	rm -rf build
