# sikbias build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS := ptat_core ptat_trim bias_mirror servo_amp follower array_core unit_switch switch_bias rf_couple replica_load
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt
JOBS ?= 4
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
PYTHON_EXE ?= python3

.PHONY: all netlist layout layout-plot run test test-scripts signoff block rf-drive plots datasheet-table clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@ || (echo "xschem wrote no netlist for $*" && exit 1)

build/netlist:
	mkdir -p $@

# Drawn array core and servo op-amp: Magic, then EXTBlock over the rppd bars in KLayout
# Magic waits for input after a Tcl error under -noconsole, so it runs under a timeout.
layout:
	mkdir -p build/layout
	rm -f build/layout/array_core_magic.gds build/layout/array_core.gds
	cd build/layout && timeout 300 magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/array_core.tcl </dev/null >magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@grep '^array_core:' build/layout/magic.log
	@test -s build/layout/array_core_magic.gds || (echo "Magic wrote no GDS, see build/layout/magic.log" && exit 1)
	$(PYTHON_EXE) layout/extblock.py build/layout/array_core_magic.gds build/layout/array_core.gds
	rm -f build/layout/servo_amp_magic.gds build/layout/servo_amp.gds
	cd build/layout && timeout 300 magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/servo_amp.tcl </dev/null >servo_amp_magic.log 2>&1 || (tail -20 servo_amp_magic.log; exit 1)
	@grep '^servo_amp:' build/layout/servo_amp_magic.log
	@test -s build/layout/servo_amp_magic.gds || (echo "Magic wrote no GDS, see build/layout/servo_amp_magic.log" && exit 1)
	$(PYTHON_EXE) layout/extblock.py build/layout/servo_amp_magic.gds build/layout/servo_amp.gds

# Pictures of the drawn cells for the documents
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/array_core.gds $(LAYERS) doc/plots/array_core.png
	$(PYTHON_EXE) layout/plot.py build/layout/servo_amp.gds $(LAYERS) doc/plots/servo_amp.png

# Whole macro at one corner, on the drawn core
run: netlist layout
	signoff sim signoff/sikbias.toml macro --corner $(CORNER)

# One block bench outside signoff: make block BENCH=benches/blocks/ptat_core.sp CORNER=tt
block: netlist
	MISMATCH=$(MISMATCH) tclsh scripts/blocksim.tcl $(BENCH) $(CORNER) $(TEMP) $(VDD)

# RF drive sweep at 1.95 GHz from -30 to 0 dBm, high mode, tt
rf-drive: netlist
	tclsh scripts/blocksim.tcl benches/rf_drive.sp tt

test-scripts:
	tclsh tests/run.tcl

signoff: netlist layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: test-scripts signoff

clean:
	rm -rf build

# Datasheet plots from the folder of a whole sign-off run, which make test leaves in build/signoff/sikbias
RUN ?= build/signoff/sikbias
plots:
	@command -v gnuplot >/dev/null || { echo "plots: installing gnuplot-nox"; apt-get update -q && \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox; }
	tclsh scripts/plots.tcl $(RUN)

# Every generated table of the README and the datasheet, from the same run and the report of make yield
YIELD ?= build/yield/yield.txt
COMMIT ?= $(shell git rev-parse --short HEAD)
datasheet-table:
	tclsh scripts/datasheet_table.tcl $(RUN) -datasheet doc/datasheet.md -readme README.md \
	    -yield $(YIELD) -commit $(COMMIT)

# Runs outside CI, recorded in the design notes
.PHONY: crossings mismatch-beta trim-mismatch yield

# Loop, macro, zbl and startup at the six crossings of process, passives and temperature
crossings: netlist layout
	JOBS=$(JOBS) tclsh scripts/crossings.tcl

# Mismatch bench with a base-current draw, 30 samples at tt and slow
mismatch-beta: netlist
	JOBS=$(JOBS) tclsh scripts/mismatch_beta.tcl tt slow

# Whole trim with 30 mismatch samples at slow and fast
trim-mismatch: netlist
	signoff sim -j $(JOBS) signoff/sikbias.toml trim --corner slow,fast --samples 30 --out build/trim_mismatch

# Trimmed yield of 1000 parts on the model, with the sigmas of 30 mismatch samples of the block characterisation at tt
# The nominal model run takes one of signoff's cores but runs its two macro sweeps side by side, so
# signoff gets one core less than JOBS; with JOBS=1 that run still holds two ngspice runs at once.
YIELD_JOBS = $(shell jobs=$$(( $(JOBS) - 1 )); [ $$jobs -ge 1 ] || jobs=1; echo $$jobs)
yield: netlist
	signoff sim -j $(YIELD_JOBS) signoff/sikbias.toml model --corner tt --samples 30 --out build/yield/runs
	tclsh scripts/yield.tcl build/yield/runs/spec/model/tt/model_params.txt build/yield/runs/spec/model build/yield/yield.txt
