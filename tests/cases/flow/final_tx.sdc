###############################################################################
# Created by write_sdc
###############################################################################
current_design benilo_tx
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_tx_word -period 13.3330 [get_ports {clk_tx_word_i}]
set_propagated_clock [get_clocks {clk_tx_word}]
set_input_delay 0.1000 -clock [get_clocks {clk_tx_word}] -min -add_delay -reference_pin [get_pins {gen_prbs[1].u_gen.word_o[11]$_DFF_PN0_/CLK}] [get_ports {reg_addr_i[0]}]
set_input_delay 4.0000 -clock [get_clocks {clk_tx_word}] -max -add_delay -reference_pin [get_pins {gen_prbs[1].u_gen.word_o[11]$_DFF_PN0_/CLK}] [get_ports {reg_addr_i[0]}]
set_input_delay 0.1000 -clock [get_clocks {clk_tx_word}] -min -add_delay -reference_pin [get_pins {gen_prbs[1].u_gen.word_o[11]$_DFF_PN0_/CLK}] [get_ports {reg_addr_i[1]}]
set_input_delay 4.0000 -clock [get_clocks {clk_tx_word}] -max -add_delay -reference_pin [get_pins {gen_prbs[1].u_gen.word_o[11]$_DFF_PN0_/CLK}] [get_ports {reg_addr_i[1]}]
set_output_delay 0.0000 -clock [get_clocks {clk_tx_word}] -min -add_delay -reference_pin [get_pins {gen_prbs[1].u_gen.word_o[11]$_DFF_PN0_/CLK}] [get_ports {reg_rdata_o[0]}]
set_output_delay 4.0000 -clock [get_clocks {clk_tx_word}] -max -add_delay -reference_pin [get_pins {gen_prbs[1].u_gen.word_o[11]$_DFF_PN0_/CLK}] [get_ports {reg_rdata_o[0]}]
set_max_delay -ignore_clock_latency\
    -from [list [get_ports {sb_cmd_i[0]}]\
           [get_ports {sb_cmd_i[1]}]\
           [get_ports {sb_lane_i[0]}]\
           [get_ports {sb_lane_i[1]}]\
           [get_ports {sb_lane_i[2]}]\
           [get_ports {sb_lane_i[3]}]\
           [get_ports {sb_lane_i[4]}]\
           [get_ports {sb_req_i}]] 13.3330
set_max_delay -ignore_clock_latency\
    -to [get_ports {sb_ack_o}] 13.3330
set_false_path -hold\
    -from [list [get_ports {sb_cmd_i[0]}]\
           [get_ports {sb_cmd_i[1]}]\
           [get_ports {sb_lane_i[0]}]\
           [get_ports {sb_lane_i[1]}]\
           [get_ports {sb_lane_i[2]}]\
           [get_ports {sb_lane_i[3]}]\
           [get_ports {sb_lane_i[4]}]\
           [get_ports {sb_req_i}]]
set_false_path -hold\
    -to [get_ports {sb_ack_o}]
set_false_path\
    -from [get_ports {rst_ni}]
###############################################################################
# Environment
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
