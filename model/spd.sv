// Sampling phase detector

`timescale 1ps/1fs

// Delays here are computed at run time and may be zero
/* verilator lint_off ZERODLY */

module spd
  import model_pkg::*;
(
  input  logic       clk_i,
  input  real        deskew_s_i,
  input  ring_record ring_i,
  input  logic [2:0] tap_i,
  input  real        jitter_s_i,
  input  real        crossing_offset_s_i,
  output logic       early_o,
  output logic       late_o
);

  real  early_s;
  real  late_s;
  real  due_q[$];
  bit   late_q[$];
  event pushed;
  int unsigned noise = 32'h5eed_0517;

  initial begin
    early_s = value("spd_early");
    late_s = value("spd_late");
    early_o = 1'b0;
    late_o = 1'b0;
  end

  // Queue both sampling instants of every SPD clock edge, in time order
  function automatic void schedule(real at_s, bit late);
    int i = due_q.size();
    while (i > 0 && due_q[i - 1] > at_s) i--;
    due_q.insert(i, at_s);
    late_q.insert(i, late);
  endfunction

  always @(posedge clk_i) begin
    schedule(now_s() + deskew_s_i + early_s + jitter_s_i * gaussian(noise), 1'b0);
    schedule(now_s() + deskew_s_i + late_s + jitter_s_i * gaussian(noise), 1'b1);
    ->pushed;
  end

  // Sample the tap at each instant. A crossing moved later is the tap seen that much earlier.
  // Each decision holds until the same sampler's next one.
  initial begin
    forever begin
      if (due_q.size() == 0) begin
        @(pushed);
      end else begin
        #(until_ps(due_q[0]));
        void'(due_q.pop_front());
        if (ring_i != null && ring_i.latest > 1) begin
          if (late_q.pop_front()) late_o = ring_i.tap_level(tap_i, now_s() - crossing_offset_s_i);
          else early_o = ring_i.tap_level(tap_i, now_s() - crossing_offset_s_i);
        end else begin
          void'(late_q.pop_front());
        end
      end
    end
  end

endmodule
