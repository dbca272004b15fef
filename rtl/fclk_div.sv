// Forwarded clock divider

module fclk_div (
  input  logic clk_fwd_i,
  input  logic rst_ni,
  output logic div_o
);

  logic [5:0] count_q;

  always_ff @(posedge clk_fwd_i or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= 6'd0;
    end else begin
      count_q <= count_q + 6'd1;
    end
  end

  assign div_o = count_q[5];

endmodule
