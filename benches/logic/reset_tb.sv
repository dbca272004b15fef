// Reset test of both controllers

`timescale 1ps/1ps

module reset_tb;

  logic              clk_word = 1'b0, clk_tx_word = 1'b0, clk_fwd = 1'b0;
  logic              rst_n = 1'b0;

  // Clocks at 75 MHz and 600 MHz
  always #6667 clk_word = ~clk_word;
  always #6667 clk_tx_word = ~clk_tx_word;
  always #833 clk_fwd = ~clk_fwd;

  // Receive controller
  logic [7:0]        dac_code;
  logic [2:0]        phase_sel;
  logic [16:0][6:0]  deskew_code;
  logic [6:0]        spd_code;
  logic              term_en;
  logic [16:0][15:0] rx_word;
  logic [15:0][15:0] rx_data;
  logic              sb_req, sb_ack;
  logic [1:0]        sb_cmd;
  logic [4:0]        sb_lane;
  logic [15:0]       rx_rdata;

  benilo_rx u_rx (
    .clk_word_i    (clk_word),
    .rst_ni        (rst_n),
    .clk_fwd_i     (clk_fwd),
    .dac_code_o    (dac_code),
    .phase_sel_o   (phase_sel),
    .deskew_code_o (deskew_code),
    .spd_code_o    (spd_code),
    .spd_early_i   (1'b0),
    .spd_late_i    (1'b1),
    .term_en_o     (term_en),
    .rx_word_i     (rx_word),
    .rx_data_o     (rx_data),
    .sb_req_o      (sb_req),
    .sb_cmd_o      (sb_cmd),
    .sb_lane_o     (sb_lane),
    .sb_ack_i      (sb_ack),
    .reg_we_i      (1'b0),
    .reg_addr_i    (4'd4),
    .reg_wdata_i   (16'd0),
    .reg_rdata_o   (rx_rdata)
  );

  // Transmit controller
  logic [7:0]        seg_en;
  logic [16:0][15:0] tx_word;
  logic [15:0]       tx_rdata;

  benilo_tx u_tx (
    .clk_tx_word_i (clk_tx_word),
    .rst_ni        (rst_n),
    .seg_en_o      (seg_en),
    .tx_word_o     (tx_word),
    .tx_data_i     ({16{16'hA5C3}}),
    .sb_req_i      (sb_req),
    .sb_cmd_i      (sb_cmd),
    .sb_lane_i     (sb_lane),
    .sb_ack_o      (sb_ack),
    .reg_we_i      (1'b0),
    .reg_addr_i    (4'd3),
    .reg_wdata_i   (16'd0),
    .reg_rdata_o   (tx_rdata)
  );

  // Loop the transmitted words back so that every input is driven
  assign rx_word = tx_word;

  // Every output bit of both controllers
  localparam int OutputBits = $bits(dac_code) + $bits(phase_sel) + $bits(deskew_code) +
                              $bits(spd_code) + $bits(term_en) + $bits(rx_data) + $bits(sb_req) +
                              $bits(sb_cmd) + $bits(sb_lane) + $bits(rx_rdata) + $bits(seg_en) +
                              $bits(tx_word) + $bits(sb_ack) + $bits(tx_rdata);

  logic [OutputBits-1:0] outputs, unknown;

  assign outputs = {dac_code, phase_sel, deskew_code, spd_code, term_en, rx_data, sb_req, sb_cmd,
                    sb_lane, rx_rdata, seg_en, tx_word, sb_ack, tx_rdata};

  // Mark the bits that hold X or Z
  task automatic mark_unknown();
    for (int i = 0; i < OutputBits; i++) begin
      if ($isunknown(outputs[i])) begin
        unknown[i] = 1'b1;
      end
    end
  endtask

  int count;

  initial begin
    unknown = '0;
    $display("reset_tb: checking %0d output bits", OutputBits);

    // Check in reset, with the clocks running
    repeat (4) @(posedge clk_word);
    #1000;
    mark_unknown();
    $display("reset_tb: in reset, %0d unknown", $countones(unknown));

    // Check again after release
    rst_n = 1'b1;
    repeat (8) @(posedge clk_word);
    #1000;
    mark_unknown();

    count = $countones(unknown);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
