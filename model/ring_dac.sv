// Ring DAC and its settling

`timescale 1ps/1fs

module ring_dac (
  input  logic [7:0] code_i,
  input  real        scale_i,
  output real        f_free_o
);

  import model_pkg::*;

  localparam real UpdateS = 1.0e-9;

  curve frequency;
  real  settle_s;
  real  target_hz;

  // Start settled at the reset code, then follow f(code) with one time constant
  initial begin
    frequency = new(values("ring_codes"), values("ring_freq"));
    settle_s = value("dac_settle");
    f_free_o = frequency.at(real'(code_i)) * scale_i;
    forever begin
      #(UpdateS * PsPerSecond);
      target_hz = frequency.at(real'(code_i)) * scale_i;
      f_free_o = target_hz + (f_free_o - target_hz) * $exp(-UpdateS / settle_s);
    end
  end

endmodule
