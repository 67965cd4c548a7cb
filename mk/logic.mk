# The calibration logic (rtl/ambrez_cal.sv): its build for d_cosim, its two Icarus benches and
# its stock OpenROAD flow. Included by the project's Makefile; run from the project's root.
#   make logic       build/cal/ambrez_cal.vvp, the logic compiled for d_cosim (benches/cal.py)
#   make fsm_bench   self-checking bench: prints checks = M and failures = N
#   make fsm_reset   reset test of the RTL and of its gates (Yosys, the kit's cells): prints
#                    unknown_outputs = N
#   make fsm_flow    flow/run.sh: routed and timed at the slow and fast corners (long)
# Each exits non-zero when a build or a run fails, or its figure is missing.

IVERILOG ?= iverilog
VVP ?= vvp
IVFLAGS := -g2012 -Wall

CAL_RTL := rtl/ambrez_cal.sv
KIT_HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
KIT_HD_LIB := $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# the kit's cell models, functional, with a unit delay of 1 ns a cell
KIT_HD_V := -DFUNCTIONAL -DUNIT_DELAY=\#1 \
  $(KIT_HD)/verilog/primitives.v $(KIT_HD)/verilog/sky130_fd_sc_hd.v

.PHONY: logic fsm_bench fsm_reset fsm_flow

logic: build/cal/ambrez_cal.vvp

build/cal/ambrez_cal.vvp: $(CAL_RTL)
	@mkdir -p build/cal
	$(IVERILOG) $(IVFLAGS) -s ambrez_cal -o $@ $(CAL_RTL)

build/cal/fsm_bench.vvp: $(CAL_RTL) tb/fsm_bench.sv
	@mkdir -p build/cal
	$(IVERILOG) $(IVFLAGS) -s fsm_bench -o $@ $^

# The logic's gates for the reset test: Yosys maps it to the kit's cells (the flow's own netlist
# comes much later), renamed so that it sits beside the RTL.
build/cal/ambrez_cal_gl.v: $(CAL_RTL)
	@mkdir -p build/cal
	TMPDIR=/tmp yosys -q -l build/cal/ambrez_cal_gl.log -p "read_slang $(CAL_RTL); \
	  synth -top ambrez_cal -flatten; dfflibmap -liberty $(KIT_HD_LIB); \
	  abc -liberty $(KIT_HD_LIB); opt_clean; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  rename ambrez_cal ambrez_cal_gl; write_verilog -noattr $@"

build/cal/fsm_reset.vvp: $(CAL_RTL) build/cal/ambrez_cal_gl.v tb/fsm_reset.sv
	@mkdir -p build/cal
	$(IVERILOG) -g2012 -DGATE -s fsm_reset -o $@ $(KIT_HD_V) $^

# The figure must be printed by a run that reached its end ($finish).
fsm_bench: build/cal/fsm_bench.vvp
	@$(VVP) -n $< > build/cal/fsm_bench.log 2>&1 || { cat build/cal/fsm_bench.log; exit 1; }
	@cat build/cal/fsm_bench.log
	@grep -q '^failures = [0-9][0-9]*$$' build/cal/fsm_bench.log \
	  && grep -q '[$$]finish called' build/cal/fsm_bench.log \
	  || { echo "fsm_bench: no figure; the run did not finish"; exit 1; }

fsm_reset: build/cal/fsm_reset.vvp
	@$(VVP) -n $< > build/cal/fsm_reset.log 2>&1 || { cat build/cal/fsm_reset.log; exit 1; }
	@cat build/cal/fsm_reset.log
	@grep -q '^unknown_outputs = [0-9][0-9]*$$' build/cal/fsm_reset.log \
	  && grep -q '[$$]finish called' build/cal/fsm_reset.log \
	  || { echo "fsm_reset: no figure; the run did not finish"; exit 1; }

fsm_flow:
	flow/run.sh
