# CENTAM build and checks

BLOCKS := cam_cell replica_cell cam_core sense_latch valid_bit sleep_switch sl_driver bl_driver wl_decoder \
          trim_bank se_gen control wire_loads hit_encoder centam sense_column replica_timing driver_row cam_array
NETLISTS := $(BLOCKS:%=build/netlist/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem'
PYTHON ?= python3

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.full.spice $< > build/netlist/$*.log 2>&1
	@! grep -q 'IS MISSING' build/netlist/$*.full.spice || { echo "$@: missing symbols"; grep 'IS MISSING' build/netlist/$*.full.spice; exit 1; }
	@# keep the block's own subcircuit; its children are netlisted from their own schematics
	awk '/^\.subckt $* /{keep=1} keep{print} keep&&/^\.ends/{exit}' build/netlist/$*.full.spice > $@
	@grep -q '^\.ends' $@ || { echo "$@: no .subckt $*"; cat build/netlist/$*.log; exit 1; }

clean:
	rm -rf build

# trim controller: Icarus test on synthetic flag tables and a synthesis check

CONTROLLER_RTL := rtl/trim_controller.sv
CONTROLLER_TB := tb/centam_stub.sv tb/trim_controller_tb.sv

.PHONY: controller synth test signoff check demo crossings records flow

controller: $(CONTROLLER_RTL) $(CONTROLLER_TB)
	@mkdir -p build/controller
	iverilog -g2012 -Wall -o build/controller/trim_controller_tb.vvp -s trim_controller_tb $(CONTROLLER_RTL) $(CONTROLLER_TB)
	vvp -n build/controller/trim_controller_tb.vvp | tee build/controller/trim_controller_tb.log
	@grep -q '^failures = 0$$' build/controller/trim_controller_tb.log
	@grep -q '^reset_unknowns = 0$$' build/controller/trim_controller_tb.log

synth: $(CONTROLLER_RTL)
	@mkdir -p build/controller
	yosys -q -l build/controller/synth.log -p "read_slang $(CONTROLLER_RTL); synth -top trim_controller; check -assert; select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH* t:\$$_DLATCHSR*"

# measurement and replay tests (the Icarus test runs from pytest too)
test: netlist
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/: the macro with its extracted core, and the core alone. They run side
# by side, each into its own log, which is printed whole when both have ended.
signoff: netlist layout
	@mkdir -p build/logs
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); rm -f build/logs/signoff-$$name.status; \
	  ( signoff run $$config > build/logs/signoff-$$name.log 2>&1; echo $$? > build/logs/signoff-$$name.status ) & \
	done; wait
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  name=$$(basename $$config .toml); cat build/logs/signoff-$$name.log; \
	  test "$$(cat build/logs/signoff-$$name.status 2>/dev/null)" = 0 || { echo "signoff run $$config failed"; status=1; }; \
	done; exit $$status

# what CI runs
check: netlist synth test signoff

# a clear, four writes and six searches at typical, every output against the expected one
demo: netlist layout
	signoff sim demo/demo.toml demo --corner tt
	@sed -n 's/^# //p' build/signoff/demo.sim.demo/spec/demo/tt/command.log

# ---------------------------------------------------------------------------
# drawn core: Magic layout, its sign-off configuration and the doc pictures

MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_KLAYOUT ?= $(PYTHON_EXE)

.PHONY: layout core-signoff core-pictures

PARTS := sense_column replica_timing driver_row

layout: build/layout/cam_core.mag build/layout/cam_core.gds $(PARTS:%=build/layout/%.mag) build/layout/cam_array.mag

# the placed array reads the core and the parts from build/layout
build/layout/cam_array.mag: build/layout/cam_core.mag $(PARTS:%=build/layout/%.mag)

build/layout/cam_core.mag build/layout/cam_core.gds &: layout/cam_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cam_core.tcl < /dev/null > build/layout/magic.log 2>&1
	@test -s build/layout/cam_core.gds || { tail -20 build/layout/magic.log; exit 1; }

# a periphery part: each script writes its own cells into build/layout beside the core's
build/layout/%.mag: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/$*.tcl < /dev/null > build/layout/$*.log 2>&1
	@test -s build/layout/$*.mag || { tail -20 build/layout/$*.log; exit 1; }

core-signoff: layout netlist
	signoff run signoff/core.toml

core-pictures: build/layout/cam_array.mag
	$(PYTHON_KLAYOUT) doc/render_core.py build/layout/cam_array.gds doc

# the real-number model over supply and temperature at every process corner (outside CI)
records: netlist layout
	-signoff run records/model.toml

# the trim controller on the stock OpenROAD flow, in build/flow (signoff runs it as the flow bench)
flow:
	$(PYTHON) benches/flow.py

# datasheet tables and plots from the last sign-off run (needs matplotlib)
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo 'usage: make datasheet RUN="run E, clean-clone CI at <commit>"'; exit 1; }
	$(PYTHON) doc/datasheet.py build/signoff/centam --run "$(RUN)"

# each block's shortest bench at the crossings of supply, temperature and passives (outside CI)
crossings: netlist layout
	-signoff run crossings/core.toml
	-signoff run crossings/macro.toml
