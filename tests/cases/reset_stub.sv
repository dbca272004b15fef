// Stand-in controllers for the reset test: 3 output bits are left unknown after reset

module benilo_rx (
  input  logic              clk_word_i,
  input  logic              rst_ni,
  input  logic              clk_fwd_i,
  output logic [7:0]        dac_code_o,
  output logic [2:0]        phase_sel_o,
  output logic [16:0][6:0]  deskew_code_o,
  output logic [6:0]        spd_code_o,
  input  logic              spd_early_i,
  input  logic              spd_late_i,
  output logic              term_en_o,
  input  logic [16:0][15:0] rx_word_i,
  output logic [15:0][15:0] rx_data_o,
  output logic              sb_req_o,
  output logic [1:0]        sb_cmd_o,
  output logic [4:0]        sb_lane_o,
  input  logic              sb_ack_i,
  input  logic              reg_we_i,
  input  logic [3:0]        reg_addr_i,
  input  logic [15:0]       reg_wdata_i,
  output logic [15:0]       reg_rdata_o
);

  // Two bits of the DAC code have no reset
  always_ff @(posedge clk_word_i or negedge rst_ni) begin
    if (!rst_ni) begin
      dac_code_o[5:0] <= 6'd0;
    end else begin
      dac_code_o[5:0] <= dac_code_o[5:0] + 6'd1;
    end
  end

  always_ff @(posedge clk_word_i) begin
    dac_code_o[7:6] <= dac_code_o[7:6];
  end

  assign phase_sel_o   = 3'd0;
  assign deskew_code_o = '0;
  assign spd_code_o    = 7'd0;
  assign term_en_o     = 1'b1;
  assign rx_data_o     = rx_word_i[15:0];
  assign sb_req_o      = 1'b0;
  assign sb_cmd_o      = 2'd0;
  assign sb_lane_o     = 5'd16;
  assign reg_rdata_o   = 16'd0;

endmodule

module benilo_tx (
  input  logic              clk_tx_word_i,
  input  logic              rst_ni,
  output logic [7:0]        seg_en_o,
  output logic [16:0][15:0] tx_word_o,
  input  logic [15:0][15:0] tx_data_i,
  input  logic              sb_req_i,
  input  logic [1:0]        sb_cmd_i,
  input  logic [4:0]        sb_lane_i,
  output logic              sb_ack_o,
  input  logic              reg_we_i,
  input  logic [3:0]        reg_addr_i,
  input  logic [15:0]       reg_wdata_i,
  output logic [15:0]       reg_rdata_o
);

  // One undriven output bit
  assign seg_en_o    = 8'hFF;
  assign tx_word_o   = {16'd0, tx_data_i};
  assign sb_ack_o    = 1'b0;
  assign reg_rdata_o = {15'd0, 1'bz};

endmodule
