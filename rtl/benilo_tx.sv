// benilo transmit controller

module benilo_tx
  import benilo_pkg::*;
(
  input  logic              clk_tx_word_i,
  input  logic              rst_ni,

  // Lanes
  output logic [7:0]        seg_en_o,
  output logic [16:0][15:0] tx_word_o,
  input  logic [15:0][15:0] tx_data_i,

  // Sideband
  input  logic              sb_req_i,
  input  logic [1:0]        sb_cmd_i,
  input  logic [4:0]        sb_lane_i,
  output logic              sb_ack_o,

  // Register port
  input  logic              reg_we_i,
  input  logic [3:0]        reg_addr_i,
  input  logic [15:0]       reg_wdata_i,
  output logic [15:0]       reg_rdata_o
);

  // Release reset on the word clock
  logic rst_n;

  synchroniser u_reset_sync (
    .clk_i  (clk_tx_word_i),
    .rst_ni,
    .d_i    (1'b1),
    .q_o    (rst_n)
  );

  // Registers
  logic [1:0][15:0]  ctrl;
  logic [1:0]        written;
  logic [15:0]       flag_set, flags;
  logic [15:0][15:0] status;

  regs #(
    .NumCtrl   (2),
    .CtrlReset ({16'h0000, 16'h00FF})
  ) u_regs (
    .clk_i      (clk_tx_word_i),
    .rst_ni     (rst_n),
    .we_i       (reg_we_i),
    .addr_i     (reg_addr_i),
    .wdata_i    (reg_wdata_i),
    .rdata_o    (reg_rdata_o),
    .ctrl_o     (ctrl),
    .written_o  (written),
    .flag_set_i (flag_set),
    .flags_o    (flags),
    .status_i   (status)
  );

  assign seg_en_o = ctrl[0][7:0];

  // Sideband responder
  logic       command_valid;
  logic [1:0] command;
  logic [4:0] command_lane;

  sideband_ack u_sideband_ack (
    .clk_i   (clk_tx_word_i),
    .rst_ni  (rst_n),
    .req_i   (sb_req_i),
    .cmd_i   (sb_cmd_i),
    .lane_i  (sb_lane_i),
    .ack_o   (sb_ack_o),
    .valid_o (command_valid),
    .cmd_o   (command),
    .lane_o  (command_lane)
  );

  // Pattern and lane map, changed on a command at a word boundary
  sb_cmd_e     pattern_q, pattern;
  logic [4:0]  broken_lane_q;
  logic [15:0] command_count_q;
  logic        bad_lane;

  assign bad_lane = command_valid && (sb_cmd_e'(command) == CmdRemap) && (command_lane > NoLane);

  always_ff @(posedge clk_tx_word_i or negedge rst_n) begin
    if (!rst_n) begin
      pattern_q       <= CmdPrbs;
      broken_lane_q   <= NoLane;
      command_count_q <= 16'd0;
    end else if (command_valid) begin
      pattern_q       <= sb_cmd_e'(command);
      command_count_q <= command_count_q + 16'd1;
      unique case (sb_cmd_e'(command))
        CmdPrbs:  broken_lane_q <= NoLane;
        CmdRemap: broken_lane_q <= bad_lane ? NoLane : command_lane;
        default:  ;
      endcase
    end
  end

  // Pattern override from the register port
  always_comb begin
    pattern = pattern_q;
    if (ctrl[1][8]) begin
      pattern = sb_cmd_e'(ctrl[1][1:0]);
    end
  end

  // PRBS7 on every lane, from its own seed
  logic [16:0][15:0] prbs;

  for (genvar lane = 0; lane < 17; lane++) begin : gen_prbs
    prbs7_gen #(
      .Seed (7'((lane * 37 + 11) % 127 + 1))
    ) u_gen (
      .clk_i  (clk_tx_word_i),
      .rst_ni (rst_n),
      .word_o (prbs[lane])
    );
  end

  // Framing word once every eight words
  logic [2:0] frame_count_q;

  always_ff @(posedge clk_tx_word_i or negedge rst_n) begin
    if (!rst_n) begin
      frame_count_q <= 3'd0;
    end else begin
      frame_count_q <= frame_count_q + 3'd1;
    end
  end

  // User data through the lane map
  logic [16:0][15:0] mapped;

  lane_map #(.Receive(1'b0)) u_lane_map (
    .broken_i (broken_lane_q),
    .in_i     ({16'd0, tx_data_i}),
    .out_o    (mapped)
  );

  always_ff @(posedge clk_tx_word_i or negedge rst_n) begin
    if (!rst_n) begin
      tx_word_o <= '0;
    end else begin
      unique case (pattern)
        CmdFrame: tx_word_o <= {17{(frame_count_q == 3'd0) ? FrameWord : 16'd0}};
        CmdData:  tx_word_o <= mapped;
        default:  tx_word_o <= prbs;
      endcase
    end
  end

  // Flags and status
  assign flag_set = {15'd0, bad_lane};

  always_comb begin
    status    = '0;
    status[3] = {9'd0, broken_lane_q, pattern_q};
    status[4] = command_count_q;
  end

  logic unused;
  assign unused = ^{flags, written, ctrl[0][15:8], ctrl[1][15:9], ctrl[1][7:2]};

endmodule
