// Forwarded clock receiver

`timescale 1ps/1fs

module clk_rx (
  input  logic clk_tx_i,
  input  logic fwd_on_i,
  input  real  extra_latency_s_i,
  input  logic term_en_i,
  output logic clk_o
);

  import model_pkg::*;

  logic gated = 1'b0;
  real  latency_s;
  real  base_s = 0.0;
  real  period_s = CharPeriodS;
  real  last_rise_s = -1.0;

  // Pass the clock while it is forwarded, and hold the last level without it
  always @(clk_tx_i) begin
    if (clk_tx_i) begin
      if (last_rise_s >= 0.0) period_s = now_s() - last_rise_s;
      last_rise_s = now_s();
    end
    if (fwd_on_i) gated = clk_tx_i;
  end

  // Take the latency of the route that the mode uses
  initial base_s = clk_rx_latency_s(term_en_i);

  always @(term_en_i) base_s = clk_rx_latency_s(term_en_i);

  // Keep a negative extra latency causal by whole periods, which the ring cannot tell apart
  always_comb begin
    latency_s = base_s + extra_latency_s_i;
    while (latency_s < 0.0) latency_s += period_s;
  end

  delay_line u_latency (
    .in_i     (gated),
    .delay_s_i(latency_s),
    .out_o    (clk_o)
  );

endmodule
