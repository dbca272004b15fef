// Package route with its pads, one lane

`timescale 1ps/1fs

module route
  import model_pkg::*;
#(
  parameter string Name = "long"
) (
  input  logic   victim_i,
  input  logic   lower_i,
  input  logic   upper_i,
  input  real    skew_s_i,
  output channel link_o
);

  // Build only a route that the bench loads
  initial if (has_route(Name)) link_o = new(Name);

  // Record every edge at its launch reference, moved by this lane's own route delay.
  // Crosstalk reaches the victim's far end with the victim's route delay.
  always @(victim_i or lower_i or upper_i) begin
    if (link_o != null) begin
      link_o.victim_edges.record(now_s() + skew_s_i, victim_i);
      link_o.lower_edges.record(now_s() + skew_s_i, lower_i);
      link_o.upper_edges.record(now_s() + skew_s_i, upper_i);
    end
  end

endmodule
