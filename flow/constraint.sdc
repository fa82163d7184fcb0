current_design giecol_ctrl

# MODE REGISTER CLOCK
# rst clocks the mode register on its rising edge, and its level also drives the
# reset lines and starts the pedestal chain, so the same port is clock and data.
# The shortest row lasts about 1 us.
set clk_period 1000.0
create_clock -name rst -period $clk_period [get_ports rst]

# The clock stops at every load of rst other than the register, so rst is data
# into the reset drivers and the pedestal chain.
foreach pin [get_pins -of_objects [get_nets rst] -filter "direction == input"] {
  if { ![get_property $pin is_register_clock] } {
    set_sense -type clock -stop_propagation $pin
  }
}

# MODE INPUTS
# tm0 and tm1 move only while rst is low, and hold from 2 ns before to 2 ns after
# its rising edge.
set_input_delay -clock rst -max [expr {$clk_period - 2.0}] [get_ports {tm0 tm1}]
set_input_delay -clock rst -min 2.0 [get_ports {tm0 tm1}]

# EDGES AND LOADS
# The inputs rise in 1 ns, as in the benches (0.6 ns from 20 to 80 %), and every
# output drives a line of transmission gates.
set_input_transition 0.6 [all_inputs]
set_load 0.030 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
