# The tree builder follows rst through every buffer and inverter into the kept
# drivers and the pedestal chain, and crashes there. Two registers need no tree.
set_cts_config -skip_nets rst

# repair_clock_inverters clones the inverter on rst in front of the kept reset
# driver and stops on its dont_touch, so the cells that rst feeds are kept too.
foreach pin [get_pins -of_objects [get_nets rst] -filter "direction == input"] {
  if { ![get_property $pin is_register_clock] } {
    set_dont_touch [get_cells -of_objects $pin]
  }
}
