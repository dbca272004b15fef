// Ring phase selection

`timescale 1ps/1fs

module phase_mux
  import model_pkg::*;
(
  input  ring_record ring_i,
  input  logic [2:0] sel_i,
  input  logic       term_en_i,
  output lane_clock  clk_o
);

  initial begin
    real delay_s;
    wait (ring_i != null);
    delay_s = route_value(term_en_i, "mux_delay");
    clk_o = new(ring_i, delay_s);
    clk_o.tap = sel_i;
  end

  always @(sel_i) begin
    if (clk_o != null) clk_o.tap = sel_i;
  end

  always @(term_en_i) begin
    if (clk_o != null) clk_o.delay_s = route_value(term_en_i, "mux_delay");
  end

endmodule
