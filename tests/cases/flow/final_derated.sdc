current_design giecol_ctrl
create_clock -name rst -period 1000.0000 [get_ports {rst}]
set_load -pin_load 0.0300 [get_ports {reset}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
