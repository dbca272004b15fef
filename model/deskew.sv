// Switched-load deskew

`timescale 1ps/1fs

module deskew #(
  parameter bit Spd = 1'b0
) (
  input  logic [6:0] code_i,
  output real        delay_s_o
);

  import model_pkg::*;

  curve delay;
  real  insertion_s;

  // The lane deskew table holds the whole delay, the SPD table only the part above code 0
  initial begin
    delay = new(values("deskew_codes"), values(Spd ? "spd_deskew_delay" : "deskew_delay"));
    insertion_s = Spd ? spd_insertion_s() : 0.0;
    delay_s_o = insertion_s + delay.at(real'(code_i));
  end

  always @(code_i) delay_s_o = insertion_s + delay.at(real'(code_i));

endmodule
