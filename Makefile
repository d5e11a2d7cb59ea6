# sikbias build and checks

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
CELLS := ptat_core ptat_trim bias_mirror servo_amp follower array_core unit_switch rf_couple replica_load
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER ?= tt

.PHONY: all netlist run test test-scripts signoff block rf-drive plots clean

all: netlist

netlist: $(NETLISTS)

build/netlist/%.spice: design/%.sch | build/netlist
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/netlist -N $*.spice $<
	@test -s $@ || (echo "xschem wrote no netlist for $*" && exit 1)

build/netlist:
	mkdir -p $@

# Whole macro at one corner
run: netlist
	signoff sim signoff/sikbias.toml macro --corner $(CORNER)

# One block bench outside signoff: make block BENCH=benches/blocks/ptat_core.sp CORNER=tt
block: netlist
	MISMATCH=$(MISMATCH) tclsh scripts/blocksim.tcl $(BENCH) $(CORNER) $(TEMP) $(VDD)

# RF drive sweep at 1.95 GHz from -30 to 0 dBm, high mode, tt
rf-drive: netlist
	tclsh scripts/blocksim.tcl benches/rf_drive.sp tt

test-scripts:
	tclsh tests/run.tcl

signoff: netlist
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: test-scripts signoff

clean:
	rm -rf build

# Datasheet plots from the benches at tt and the last whole run
plots: netlist
	signoff sim signoff/sikbias.toml macro --corner tt
	signoff sim signoff/sikbias.toml loop --corner tt
	tclsh scripts/plots.tcl
