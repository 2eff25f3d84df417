# lonsac_ctrl on sky130hd, read by the OpenROAD flow scripts through flow/run.sh

export DESIGN_NAME = lonsac_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(LONSAC_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(LONSAC_ROOT)/flow/lonsac_ctrl.sdc

# The flow takes the first -period in the SDC, ref_clk's, so synthesis is given div_clk's.
export ABC_CLOCK_PERIOD_IN_PS = 5.926

# Adders are left to ABC, which restructures them for speed. The kit's full adders only ripple.
export ADDER_MAP_FILE :=

# The kit's hd Liberty stops at 100 C, so the slow corner is ss_100C_1v60 and 125 C is not
# characterised. Synthesis maps against the slow corner.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing repair after the tree is built runs in flow/post_cts.tcl, which reads the SDC again so that
# the port budgets count from the built tree. SDC_FILE is unset by then, so the path goes by another name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LONSAC_ROOT)/flow/post_cts.tcl
export LONSAC_SDC = $(SDC_FILE)
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.05

export OR_SEED = 7
