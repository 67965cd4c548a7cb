# ambrez_cal through the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd).
# Read by flow/run.sh, which sets FLOW_DIR (this folder) and PROJECT_ROOT.
export DESIGN_NAME = ambrez_cal
export DESIGN_NICKNAME = ambrez_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/ambrez_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing at the slow and the fast corner at once, so that repair sees both (the stock flow
# repairs one corner otherwise). Slow: ss, 1.60 V, 100 C (the kit's view nearest the IP's
# 1.62 V, 85 C); fast: ff, 1.95 V, -40 C (nearest 1.98 V, -40 C).
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# About 65 flip-flops and 120 gates: a small core, loosely placed.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Repair hold with some margin beyond the 5% derate of the SDC.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
