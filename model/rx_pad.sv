// RX pad and termination switch

`timescale 1ps/1fs

module rx_pad
  import model_pkg::*;
(
  input  logic   term_en_i,
  input  channel long_i,
  input  channel short_i,
  output channel link_o
);

  // Select the long-route characterisation with the termination on, the short one with it off,
  // or the one route that the bench loads
  assign link_o = (route_of(term_en_i) == "long") ? long_i : short_i;

endmodule
