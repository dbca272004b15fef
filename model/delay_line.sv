// Transport delay for model clocks

`timescale 1ps/1fs

// Delays here are computed at run time and may be zero
/* verilator lint_off ZERODLY */

module delay_line (
  input  logic in_i,
  input  real  delay_s_i,
  output logic out_o
);

  import model_pkg::*;

  real  due_q[$];
  logic level_q[$];
  event pushed;

  // Queue every edge, since a delay longer than a pulse must not swallow it
  always @(in_i) begin
    due_q.push_back(now_s() + delay_s_i);
    level_q.push_back(in_i);
    ->pushed;
  end

  // Replay the edges in order
  initial begin
    out_o = 1'b0;
    forever begin
      if (due_q.size() == 0) begin
        @(pushed);
      end else begin
        #(until_ps(due_q[0]));
        out_o = level_q.pop_front();
        void'(due_q.pop_front());
      end
    end
  end

endmodule
