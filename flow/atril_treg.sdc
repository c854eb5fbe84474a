current_design atril_treg

# CLOCKS
# sclk is the tester's 10 MHz shift clock. sle is a load strobe at the same rate that never comes
# with an sclk edge, so it is a clock of its own that rises in the middle of sclk's low half. The
# paths between the shift and load sides are then timed against that 25 ns offset, not cut.
create_clock -name sclk -period 100 -waveform {0 50} [get_ports sclk]
create_clock -name sle -period 100 -waveform {75 125} [get_ports sle]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# TESTER PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The tester drives sdi and releases rst_n on the falling edge of sclk.
set_input_delay -clock sclk -clock_fall -max 10 [get_ports {sdi rst_n}]
set_input_delay -clock sclk -clock_fall -min 0 [get_ports {sdi rst_n}]

set_output_delay -clock sclk -max 10 [get_ports sdo]
set_output_delay -clock sclk -min 0 [get_ports sdo]

set controls [get_ports {ff_off pass_off atb_en atb_sel[*] ff_trim[*]}]
set_output_delay -clock sle -max 10 $controls
set_output_delay -clock sle -min 0 $controls

# DERATES
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
