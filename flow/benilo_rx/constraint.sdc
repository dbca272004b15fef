# benilo_rx timing constraints

source /opt/signoff/sdc.tcl

# Clocks
# Before lock the ring can take clk_word up to its top frequency over eight, which at ss, 1.71 V
# is 739 MHz (10.8 ns). The fast corner is timed at 6.0 ns in a session of its own
# (fast_corner.tcl), which sets ::word_period before it reads this file.
if {![info exists ::word_period]} {
  set ::word_period 10.8
}
create_clock -name clk_word -period $::word_period [get_ports clk_word_i]
create_clock -name clk_fwd -period 1.667 [get_ports clk_fwd_i]
set forwarded [get_clocks clk_fwd]

# The half-rate clock is declared once the tree is built, because a generated clock on the
# toggle flop's own output stops the tree builder.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  create_generated_clock -name clk_fwd_half -source [get_ports clk_fwd_i] -divide_by 2 \
    [get_pins {u_fclk_div.half_q*/Q}]
  set forwarded [get_clocks {clk_fwd clk_fwd_half}]
  set_propagated_clock [all_clocks]
}

# The only crossing is the fclk/64 bit into u_fclk_sync, a two-flop synchroniser.
set_clock_groups -asynchronous -group [get_clocks clk_word] -group $forwarded

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Word-clock ports
set sync_inputs [get_ports {rx_word_i[*] reg_we_i reg_addr_i[*] reg_wdata_i[*]}]
set sync_outputs [get_ports {dac_code_o[*] phase_sel_o[*] deskew_code_o[*] spd_code_o[*]
  term_en_o rx_data_o[*] reg_rdata_o[*]}]
set outside [at_mean_arrival clk_word]
set_input_delay {*}$outside -max 1.8 $sync_inputs
set_input_delay {*}$outside -min 0.1 $sync_inputs
set_output_delay {*}$outside -max 1.8 $sync_outputs
set_output_delay {*}$outside -min 0.0 $sync_outputs

# Reset is asserted asynchronously and released through u_reset_sync. fclk_div takes rst_ni
# directly and its release is left untimed, because the divider runs free and an irregular
# first fclk/64 period does no harm.
set_false_path -from [get_ports rst_ni]

# The SPD samplers and the sideband ack are asynchronous and enter through u_spd_sync and
# u_ack_sync; a bound of one word period keeps the wire short, and hold does not apply.
set async_inputs [get_ports {spd_early_i spd_late_i sb_ack_i}]
set_max_delay -ignore_clock_latency $::word_period -from $async_inputs
set_false_path -hold -from $async_inputs

# The sideband request is bundled data to the other die: cmd and lane settle before req rises.
set async_outputs [get_ports {sb_req_o sb_cmd_o[*] sb_lane_o[*]}]
set_max_delay -ignore_clock_latency $::word_period -to $async_outputs
set_false_path -hold -to $async_outputs

# The first stage of u_fclk_sync samples clk_fwd data asynchronously.
set_false_path -to [get_pins {u_fclk_sync.meta_q*/D}]
