// Sideband requester

module sideband_req (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic [1:0] cmd_i,
  input  logic [4:0] lane_i,
  input  logic       abort_i,
  output logic       busy_o,
  output logic       done_o,
  output logic       req_o,
  output logic [1:0] cmd_o,
  output logic [4:0] lane_o,
  input  logic       ack_i
);

  typedef enum logic [2:0] {
    StIdle,
    StDrain,
    StSetup,
    StRequest,
    StRelease
  } state_e;

  state_e     state_q, state_d;
  logic [2:0] quiet_q;
  logic [1:0] pending_cmd_q;
  logic [4:0] pending_lane_q;
  logic       ack;

  synchroniser u_ack_sync (
    .clk_i,
    .rst_ni,
    .d_i (ack_i),
    .q_o (ack)
  );

  // Four-phase handshake
  always_comb begin
    state_d = state_q;
    unique case (state_q)
      StIdle:    if (start_i) state_d = StDrain;
      StDrain:   if (!ack && quiet_q == 3'd7) state_d = StSetup;
      StSetup:   state_d = StRequest;
      StRequest: if (ack) state_d = StRelease;
      StRelease: if (!ack) state_d = StIdle;
      default:   state_d = StIdle;
    endcase

    if (abort_i) begin
      state_d = StIdle;
    end else if (start_i) begin
      state_d = StDrain;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StIdle;
      quiet_q        <= 3'd0;
      pending_cmd_q  <= 2'd0;
      pending_lane_q <= 5'd16;
      cmd_o          <= 2'd0;
      lane_o         <= 5'd16;
      req_o          <= 1'b0;
      done_o         <= 1'b0;
    end else begin
      state_q <= state_d;
      done_o  <= (state_q == StRelease) && !ack && !start_i && !abort_i;
      req_o   <= (state_d == StRequest);

      if (start_i) begin
        pending_cmd_q  <= cmd_i;
        pending_lane_q <= lane_i;
      end

      // Wait for ack to stay low, since the responder may still answer an aborted request
      if (state_q != StDrain || ack) begin
        quiet_q <= 3'd0;
      end else if (quiet_q != 3'd7) begin
        quiet_q <= quiet_q + 3'd1;
      end

      // Change the bundle a clock before req rises
      if (state_d == StSetup) begin
        cmd_o  <= pending_cmd_q;
        lane_o <= pending_lane_q;
      end
    end
  end

  assign busy_o = (state_q != StIdle);

endmodule
