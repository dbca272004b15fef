// Half-rate slicer pair and 2:16 deserialiser, one lane

`timescale 1ps/1fs

module slicer
  import model_pkg::*;
#(
  parameter int unsigned Seed = 32'd1
) (
  input  logic        clk_word_i,
  input  lane_clock   clk_i,
  input  real         deskew_s_i,
  input  channel      link_i,
  input  real         ref_i,
  input  real         decision_s_i,
  output logic [15:0] word_o,
  output real         even_edge_s_o
);

  // Word clock edges hand over the lane clock half cycles that ended this many ring cycles before
  localparam int LagCycles = 6;

  real         offset_v;
  real         jitter_s;
  int unsigned noise = Seed;
  longint      half = 0;
  logic [15:0] bits_q = 16'd0;

  initial begin
    offset_v = value("slicer_offset");
    jitter_s = value("jitter_rms");
    word_o = 16'd0;
    even_edge_s_o = 0.0;
  end

  // Decide at the slicer clock edge plus the decision time, with random jitter. The even slicer
  // takes the rising lane clock edges and the odd one the falling edges.
  function automatic void decide_until(longint last_half);
    real edge_s;
    real instant_s;
    bit  decision;
    while (half <= last_half) begin
      edge_s = clk_i.edge_s(0.5 * half) + deskew_s_i;
      instant_s = edge_s + decision_s_i + jitter_s * gaussian(noise);
      decision = link_i.rxin(instant_s) + offset_v > ref_i;
      bits_q = {decision, bits_q[15:1]};
      if (half % 2 == 0) even_edge_s_o = edge_s;
      half++;
    end
  endfunction

  // Hand over the 16 latest decisions, bit 0 the earliest, at every word clock. A fixed lag in
  // ring cycles, longer than any deskew and decision delay, gives every word exactly 16 bits.
  always @(posedge clk_word_i) begin
    if (clk_i != null && link_i != null) begin
      decide_until(2 * (clk_i.ring.latest - 1 - longint'(LagCycles)) - 1);
    end
    word_o <= bits_q;
  end

endmodule
