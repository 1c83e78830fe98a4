SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist sim half-step half-step-div half-step-vco crossed test unit signoff pending clean
# xschem runs started together can cut a netlist short
.NOTPARALLEL:

all: netlist build/rtl/aster_lock_mash.vvp

netlist: $(NETLISTS)

# modulator image for d_cosim, top is the one-vector wrapper
build/rtl/aster_lock_mash.vvp: rtl/aster_lock_mash.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s aster_lock_mash_cosim -o $@ $<

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$(HOME)/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

sim: all
	signoff sim signoff/aster_lock.toml loop_frac --corner typ

# loop_int at typ with half the maximum step, for the convergence record
half-step: all
	LOOP_STEP_PS=10 signoff sim signoff/aster_lock.toml loop_int --corner typ | tee build/half_step.txt

# div_ratio at one corner, then its own deck again at half the step
CORNER ?= typ
DIVRUN := build/signoff/aster_lock.sim.div_ratio
half-step-div: all
	signoff sim signoff/aster_lock.toml div_ratio --corner $(CORNER) | tee build/half_step_div_$(CORNER).txt
	cd $(DIVRUN)/spec/div_ratio/$(CORNER) && \
	  sed 's/^\.param step_ps=10$$/.param step_ps=5/' run.sp > half.sp && \
	  SPICE_USERINIT_DIR=$(CURDIR)/$(DIVRUN)/spice ngspice -b half.sp > half.log 2>&1
	grep -E '^(count_errors|first_edge_error_ns|p_early_ns|p_late_ns) ' \
	  $(DIVRUN)/spec/div_ratio/$(CORNER)/half.log | tee -a build/half_step_div_$(CORNER).txt

# vco_tune and vco_pn at one corner with half their converged step
half-step-vco: all
	VCO_STEP_PS=2 signoff sim signoff/aster_lock.toml vco_tune --corner $(CORNER) | tee build/half_step_vco_tune_$(CORNER).txt
	VCO_PN_HALF=1 signoff sim signoff/aster_lock.toml vco_pn --corner $(CORNER) | tee build/half_step_vco_pn_$(CORNER).txt

# each block's shortest bench at the crossed corners, outside CI
crossed: all
	tclsh scripts/crossed.tcl run
	tclsh scripts/crossed.tcl table

unit:
	tclsh tests/all.tcl

signoff: all
	@for c in $(CONFIGS); do signoff run $$c || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

test: all unit signoff pending

clean:
	rm -rf build
