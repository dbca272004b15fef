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

  // each sampler's instant after the spd clk on a rising and on a falling tap edge
  real  early_rise_s;
  real  late_rise_s;
  real  early_fall_s;
  real  late_fall_s;
  // the later of each sampler's two, at which it is scheduled
  real  early_s;
  real  late_s;
  real  due_q[$];
  bit   late_q[$];
  event pushed;
  bit   late;
  bit   rising;
  real  at_s;
  real  back_s;
  int unsigned noise = 32'h5eed_0517;

  initial begin
    early_rise_s = value("spd_early_rise");
    late_rise_s = value("spd_late_rise");
    early_fall_s = value("spd_early_fall");
    late_fall_s = value("spd_late_fall");
    early_s = early_rise_s > early_fall_s ? early_rise_s : early_fall_s;
    late_s = late_rise_s > late_fall_s ? late_rise_s : late_fall_s;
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
  // A sampler is scheduled at the later of its two instants and takes the tap at the instant of
  // whichever tap edge lies nearer, the earlier one as a look back by the difference.
  // Each decision holds until the same sampler's next one.
  initial begin
    forever begin
      if (due_q.size() == 0) begin
        @(pushed);
      end else begin
        #(until_ps(due_q[0]));
        void'(due_q.pop_front());
        if (ring_i != null && ring_i.latest > 1) begin
          late = late_q.pop_front();
          at_s = now_s() - crossing_offset_s_i;
          rising = ring_i.rising_nearer(tap_i, at_s);
          if (late) back_s = late_s - (rising ? late_rise_s : late_fall_s);
          else back_s = early_s - (rising ? early_rise_s : early_fall_s);
          if (late) late_o = ring_i.tap_level(tap_i, at_s - back_s);
          else early_o = ring_i.tap_level(tap_i, at_s - back_s);
        end else begin
          void'(late_q.pop_front());
        end
      end
    end
  end

endmodule
