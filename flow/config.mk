# ============================================================================
# config.mk    stock ORFS flow of the training logic
# ============================================================================
# PROJECT_ROOT and NUM_CORES come from benches/flow/run.py.
export DESIGN_NAME     = tuslock_logic
export DESIGN_NICKNAME = tuslock_logic
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/prbs_pkg.sv \
                            $(filter-out %/prbs_pkg.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis
# ABC otherwise takes refclk's 8 ns, the first period in the SDC, for its target.
export ABC_CLOCK_PERIOD_IN_PS = 5820
# The stock adder mapping gives ripple chains of the library's adder cells, too slow at ss.
export SYNTH_ARGS             = -noabc
export ADDER_MAP_FILE        :=

# both library corners in every repair
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and repair
export CORE_UTILIZATION  = 40
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100
export OR_SEED           = 1
