// Lint check input with one unused signal

module rtl_lint_unused (
  input  logic       clk_i,
  input  logic [1:0] value_i,
  output logic       value_o
);

  always_ff @(posedge clk_i) begin
    value_o <= value_i[0];
  end

endmodule
