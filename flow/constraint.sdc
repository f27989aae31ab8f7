# ============================================================================
# constraint.sdc    clocks and ports of the training logic
# ============================================================================
current_design tuslock_logic

set refclk_period 8.0
# The fastest ring that code 31 and trim 3 can set at ff, about 858.4 MHz (850.8 MHz at
# code 31 and a 0.298 % trim step, model bench of the clean-clone run of commit dbf16d5),
# gives five ring cycles of 1.164 ns. This number follows the next clock-path change.
set wclk_period   5.82
set ring_period   [expr {$wclk_period / 5.0}]

# lane output delays after wclk falls
set lane_max      0.30
set lane_min     -0.20

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name refclk -period $refclk_period [get_ports refclk]
# The lane holds wclk high for three ring cycles and low for two.
create_clock -name wclk -period $wclk_period -waveform [list 0 [expr {3 * $ring_period}]] \
    [get_ports wclk]

# crossings
# OpenSTA has no -datapath_only: the bound ignores clock latency and the hold check is dropped.
set_max_delay -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks wclk]   $wclk_period
set_max_delay -ignore_clock_latency -from [get_clocks wclk]   -to [get_clocks refclk] $wclk_period
set_false_path -hold -from [get_clocks refclk] -to [get_clocks wclk]
set_false_path -hold -from [get_clocks wclk]   -to [get_clocks refclk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# lane outputs, loaded on the ring edge at which wclk falls
set lane_inputs [get_ports {word[*] early late div[*] sack}]
set_input_delay -clock wclk -clock_fall -max $lane_max $lane_inputs
set_input_delay -clock wclk -clock_fall -min $lane_min $lane_inputs

# register port
set register_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock refclk -max 2.0 $register_inputs
set_input_delay -clock refclk -min 0.2 $register_inputs

# Asserted asynchronously and released through reset_sync in each domain.
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# lane controls
set lane_controls [get_ports {code[*] trim[*] wide inj_en rstb strobe}]
set_output_delay -clock refclk -max 2.0 $lane_controls
set_output_delay -clock refclk -min 0.0 $lane_controls
set_load 0.02 $lane_controls

# register read data, pattern and status
set status_outputs [get_ports {rdata[*] pattern[*] state[*] cal_timeout lock_timeout locked}]
set_output_delay -clock refclk -max 2.0 $status_outputs
set_output_delay -clock refclk -min 0.0 $status_outputs
set_load 0.01 $status_outputs
