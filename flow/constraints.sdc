# Receive lane logic constraints (ps, fF)

set clk_period 666

# Clocks
create_clock -name clk_half -period $clk_period [get_ports clk_half]

# The word clock is defined on the kit buffer after the divider register, because a generated clock on the
# register's own output stops the clock tree builder.
create_generated_clock -name clk_word -source [get_ports clk_half] -divide_by 2 \
  [get_pins word.word_clock_buffer/Y]

# data_word and edge_word are loaded only on the 1.5 GHz edge that takes the word clock low, so each word
# is held for half a word after the rising word clock edge that captures it. The hold check of every
# clk_half to clk_word path (all of them start at these registers) is moved one clk_half cycle later.
set_multicycle_path -hold -start 1 -from [get_clocks clk_half] -to [get_clocks clk_word]

# Jitter of the interpolated 1.5 GHz clock
set_clock_uncertainty -setup 20 [all_clocks]

# Use the built tree once it exists
if { [info exists ::clock_tree_built] } {
  set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port electrical environment
set data_inputs [get_ports {d0[*] d180[*] e90[*] e270[*]}]
set word_inputs [get_ports {det_hp det_lp reg_addr[*] reg_write reg_wdata[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [concat $data_inputs $word_inputs]
set_load 2 [all_outputs]

# Demux inputs
# demux4 retimes its nibbles on the same 1.5 GHz clock, and 200 ps covers its clock-to-output and the wires.
set_input_delay -clock clk_half -max 200 $data_inputs
set_input_delay -clock clk_half -min 40 $data_inputs

# Word clock ports
# Every word-clock port is timed against clk_word as it leaves the block, because the host and the
# analog side work on the forwarded clock.
set word_clock_port [get_ports clk_word]

# The host drives the register port from the forwarded word clock.
set register_inputs [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set_input_delay -clock clk_word -reference_pin $word_clock_port -max 400 $register_inputs
set_input_delay -clock clk_word -reference_pin $word_clock_port -min 40 $register_inputs

# The comparators latch on det_clk, a word-clock register output, and hold the decision until rx_adapt
# reads it without a synchroniser, so the round trip gets half a word.
set detector_inputs [get_ports {det_hp det_lp}]
set_input_delay -clock clk_word -reference_pin $word_clock_port -max 660 $detector_inputs
set_input_delay -clock clk_word -reference_pin $word_clock_port -min 40 $detector_inputs

# The deserialiser after the lane samples each word on the rising forwarded word clock.
set word_outputs [get_ports {data_word[*] edge_word[*]}]
set_output_delay -clock clk_word -reference_pin $word_clock_port -max 250 $word_outputs
set_output_delay -clock clk_word -reference_pin $word_clock_port -min -30 $word_outputs

# The host register port and the status flags are sampled on the forwarded word clock as well.
set status_outputs [get_ports {reg_rdata[*] ready beyond_reach}]
set_output_delay -clock clk_word -reference_pin $word_clock_port -max 400 $status_outputs
set_output_delay -clock clk_word -reference_pin $word_clock_port -min -30 $status_outputs

# The analog controls must settle within the word that follows each code change, and 400 ps is left
# for their level shifters and wires.
set analog_outputs [get_ports {det_swap det_az det_clk ctle_code[*] ctle_therm[*] swing_code[*] pi_code[*] \
  pi_therm_data[*] pi_therm_edge[*] pi_sign_i_data pi_sign_q_data pi_sign_i_edge pi_sign_q_edge}]
set_output_delay -clock clk_word -reference_pin $word_clock_port -max 400 $analog_outputs
set_output_delay -clock clk_word -reference_pin $word_clock_port -min -30 $analog_outputs

# Reset
# rst is asserted asynchronously and released through the half_sync and word_sync synchronisers.
set_false_path -from [get_ports rst]
