# benilo_tx timing constraints

source /opt/signoff/sdc.tcl

# Clock
# The serialiser clock is 75 MHz at every corner, so the fast corner's session keeps 13.333 ns.
if {![info exists ::word_period]} {
  set ::word_period 13.333
}
create_clock -name clk_tx_word -period $::word_period [get_ports clk_tx_word_i]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Word-clock ports
set sync_inputs [get_ports {tx_data_i[*] reg_we_i reg_addr_i[*] reg_wdata_i[*]}]
set sync_outputs [get_ports {seg_en_o[*] tx_word_o[*] reg_rdata_o[*]}]
set outside [at_mean_arrival clk_tx_word]
set_input_delay {*}$outside -max 4.0 $sync_inputs
set_input_delay {*}$outside -min 0.1 $sync_inputs
set_output_delay {*}$outside -max 4.0 $sync_outputs
set_output_delay {*}$outside -min 0.0 $sync_outputs

# Reset is asserted asynchronously and released through u_reset_sync
set_false_path -from [get_ports rst_ni]

# The sideband request enters through u_req_sync; cmd and lane are bundled data, stable from
# before req rises, and are taken only after the synchroniser. A bound of one word period keeps
# the wires short, and hold does not apply.
set async_inputs [get_ports {sb_req_i sb_cmd_i[*] sb_lane_i[*]}]
set_max_delay -ignore_clock_latency $::word_period -from $async_inputs
set_false_path -hold -from $async_inputs

# The ack goes to the other die, which takes it through its own synchroniser.
set_max_delay -ignore_clock_latency $::word_period -to [get_ports sb_ack_o]
set_false_path -hold -to [get_ports sb_ack_o]
