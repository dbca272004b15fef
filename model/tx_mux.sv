// TX retiming latches and 2:1 mux

`timescale 1ps/1fs

module tx_mux (
  input  logic d_even_i,
  input  logic d_odd_i,
  input  logic clk_i,
  output logic out_o
);

  logic odd_q = 1'b0;

  initial out_o = 1'b0;

  // Launch the even bit on the rising edge, the odd bit on the falling edge
  always @(posedge clk_i) begin
    out_o = d_even_i;
    odd_q = d_odd_i;
  end

  always @(negedge clk_i) out_o = odd_q;

endmodule
