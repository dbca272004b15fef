// Sideband responder

module sideband_ack (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       req_i,
  input  logic [1:0] cmd_i,
  input  logic [4:0] lane_i,
  output logic       ack_o,
  output logic       valid_o,
  output logic [1:0] cmd_o,
  output logic [4:0] lane_o
);

  logic req;

  synchroniser u_req_sync (
    .clk_i,
    .rst_ni,
    .d_i (req_i),
    .q_o (req)
  );

  // Take the bundle once req is seen, answer after acting on it
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ack_o   <= 1'b0;
      valid_o <= 1'b0;
      cmd_o   <= 2'd0;
      lane_o  <= 5'd16;
    end else begin
      valid_o <= 1'b0;
      if (req && !ack_o && !valid_o) begin
        valid_o <= 1'b1;
        cmd_o   <= cmd_i;
        lane_o  <= lane_i;
      end
      if (valid_o) begin
        ack_o <= 1'b1;
      end else if (!req) begin
        ack_o <= 1'b0;
      end
    end
  end

endmodule
