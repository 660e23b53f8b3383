FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = asap7
export DESIGN_NAME = okapi_pll_logic
export DESIGN_NICKNAME = okapi_pll_logic

# the package must come first for slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,pll_pkg.sv loop_filter.sv freq_counter.sv registers.sv sequencer.sv pll_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# abc maps for the loop filter's half-cycle path from the falling edge of
# ref_clk, which has 2000 ps, not the reference period
export ABC_CLOCK_PERIOD_IN_PS = 1500
# adders left to yosys' parallel prefix and abc, because the kit's full and
# half adder cells make ripple chains that miss the half cycle at the slow corner
export ADDER_MAP_FILE =

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
# spread over the core, the cells leave the detailed router fewer pin-access
# violations to repair: 1825 s of CPU (signoff sim, on its own) against 2021 s at
# 0.65 in the clean-clone CI run of commit 749eef1, at the same slack
export PLACE_DENSITY = 0.40

# ps, as the Liberty files
export HOLD_SLACK_MARGIN = 20

export NUM_CORES = 2
export OR_SEED = 1

# worst setup and hold slack of each corner on the final extracted design
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
