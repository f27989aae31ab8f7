# Excerpt of the SDC that OpenSTA's write_sdc gave in the flow bench's routed timing
# (benches/flow/run.py), cut to its clocks, one input delay and its derates.
###############################################################################
# Created by write_sdc
###############################################################################
current_design tuslock_logic
create_clock -name refclk -period 8.0000 [get_ports {refclk}]
set_propagated_clock [get_clocks {refclk}]
create_clock -name wclk -period 5.8200 -waveform {0.0000 3.4920} [get_ports {wclk}]
set_propagated_clock [get_clocks {wclk}]
set_input_delay 0.2000 -clock [get_clocks {refclk}] -min -add_delay [get_ports {addr[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
