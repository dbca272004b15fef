###############################################################################
# Created by write_sdc
###############################################################################
current_design benilo_rx
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_word -period 6.0000 [get_ports {clk_word_i}]
set_propagated_clock [get_clocks {clk_word}]
create_clock -name clk_fwd -period 1.6670 [get_ports {clk_fwd_i}]
set_propagated_clock [get_clocks {clk_fwd}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {clk_fwd}]\
 -group [get_clocks {clk_word}]
set_input_delay 1.8000 -clock [get_clocks {clk_word}] -max -add_delay -reference_pin [get_pins {u_regs.ctrl_o[3]$_DFFE_PN0P_/CLK}] [get_ports {rx_word_i[0]}]
set_output_delay 1.8000 -clock [get_clocks {clk_word}] -max -add_delay -reference_pin [get_pins {u_regs.ctrl_o[3]$_DFFE_PN0P_/CLK}] [get_ports {rx_data_o[0]}]
set_false_path\
    -to [get_pins {u_fclk_sync.meta_q$_DFF_PN0_/D}]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
