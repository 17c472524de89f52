current_design tx_logic
create_clock -name ck312 -period 3.2000 [get_ports {ck312}]
set_propagated_clock [get_clocks {ck312}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
