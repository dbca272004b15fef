// Segmented TX driver

`timescale 1ps/1fs

module tx_driver (
  input  logic       in_i,
  input  logic [7:0] en_i,
  input  int         defect_i,
  output logic       pad_o
);

  // An open or stuck-low lane carries no edge to the route
  assign pad_o = in_i && (en_i != 8'd0) && (defect_i == 0);

endmodule
