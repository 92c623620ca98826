# CENTAM build and checks

BLOCKS := cam_cell replica_cell cam_core sense_latch sl_driver bl_driver wl_decoder \
          trim_bank se_gen control wire_loads centam
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
PYTHON ?= python3

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; cat build/netlist/$*.log; exit 1; }

clean:
	rm -rf build
