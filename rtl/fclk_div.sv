// Forwarded clock divider

module fclk_div (
  input  logic clk_fwd_i,
  input  logic rst_ni,
  output logic div_o
);

  // Halve the forwarded clock, so that no carry chain runs at 600 MHz
  logic half_q;

  always_ff @(posedge clk_fwd_i or negedge rst_ni) begin
    if (!rst_ni) begin
      half_q <= 1'b0;
    end else begin
      half_q <= ~half_q;
    end
  end

  // Count 32 half-rate periods
  logic [4:0] count_q;

  always_ff @(posedge half_q or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= 5'd0;
    end else begin
      count_q <= count_q + 5'd1;
    end
  end

  assign div_o = count_q[4];

endmodule
