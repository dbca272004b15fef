// Ring phase selection

`timescale 1ps/1fs

module phase_mux
  import model_pkg::*;
(
  input  ring_record ring_i,
  input  logic [2:0] sel_i,
  output lane_clock  clk_o
);

  initial begin
    wait (ring_i != null);
    clk_o = new(ring_i, value("mux_delay"));
    clk_o.tap = sel_i;
  end

  always @(sel_i) begin
    if (clk_o != null) clk_o.tap = sel_i;
  end

endmodule
