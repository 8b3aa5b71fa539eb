# tx_logic on the kit's stock OpenROAD flow, sky130hd
export DESIGN_NAME     = tx_logic
export DESIGN_NICKNAME = tx_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(PROJECT_ROOT)/flow/tx_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# slow and fast Liberty of the kit, repaired together
LIBERTY_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# The kit's full-adder cells are slow at the slow corner, so adders are left
# to ABC's speed mapping.
export ADDER_MAP_FILE :=
