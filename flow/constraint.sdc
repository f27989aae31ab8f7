# ============================================================================
# constraint.sdc    clocks and ports of the training logic
# ============================================================================
current_design tuslock_logic

set refclk_period 8.0
# The fastest ring on record is the drawn block at ff, 105 C, 1.89 V: 825.5 MHz at code 31
# and trim 0 (make crossed on commit 437d3f2). Trim 3 (0.257 % a step at ff, model bench of
# the clean-clone CI run of commit 94f077d) and the idle shift with injection on (0.32 % at
# that crossing) take it to about 834.6 MHz, five cycles of 5.99 ns. 5.82 ns (859 MHz) keeps
# 3 % above that for the pulse-density shift. This number follows every clock-path change.
set wclk_period   5.82
set ring_period   [expr {$wclk_period / 5.0}]

# Lane outputs change before wclk falls at its own pin: the latest and earliest change
# over tt, ss and ff, from the back end's transistor schematic (signoff sim
# benches/flow/lane_delays.toml lane_delays --corner tt, ss and ff).
set lane_max     -0.036
set lane_min     -0.197

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
create_clock -name refclk -period $refclk_period [get_ports refclk]
# The lane holds wclk high for three ring cycles and low for two.
create_clock -name wclk -period $wclk_period -waveform [list 0 [expr {3 * $ring_period}]] \
    [get_ports wclk]

# Crossings are bounded by one period of the faster clock, well inside the two-flop
# synchroniser's delay. OpenSTA has no -datapath_only, so the bound ignores clock latency
# and the hold check is dropped instead.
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

# The register bus comes from refclk flops elsewhere on the chip: 2 ns covers their
# clock-to-output and route.
set register_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock refclk -max 2.0 $register_inputs
set_input_delay -clock refclk -min 0.2 $register_inputs

# Asserted asynchronously and released through reset_sync in each domain.
set_false_path -from [get_ports rst_n]

# buf_2 stands in for the deser's output drivers and the register bus.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The lane takes code, trim and the modes as levels and resynchronises strobe to the ring,
# so a change only has to land within its refclk cycle. 2 ns is kept for the route to the
# lane, and 20 fF stands for that route and the lane's gate load.
set lane_controls [get_ports {code[*] trim[*] wide inj_en rstb strobe}]
set_output_delay -clock refclk -max 2.0 $lane_controls
set_output_delay -clock refclk -min 0.0 $lane_controls
set_load 0.02 $lane_controls

# Read data, pattern and status go to refclk flops elsewhere on the chip. 2 ns is kept for
# their route and setup, and 10 fF stands for a short route into one flop.
set status_outputs [get_ports {rdata[*] pattern[*] state[*] cal_timeout lock_timeout locked}]
set_output_delay -clock refclk -max 2.0 $status_outputs
set_output_delay -clock refclk -min 0.0 $status_outputs
set_load 0.01 $status_outputs
