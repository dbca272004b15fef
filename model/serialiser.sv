// 16:2 serialiser

`timescale 1ps/1fs

module serialiser (
  input  logic        clk_tx_i,
  input  logic        clk_tx_word_i,
  input  logic [15:0] word_i,
  input  int          extra_bits_i,
  output logic        d_even_o,
  output logic        d_odd_o
);

  localparam int HistoryBits = 4096;

  bit     history[HistoryBits];
  longint captured = 0;
  longint cycle = 0;

  function automatic int slot(longint index);
    return int'(index % longint'(HistoryBits));
  endfunction

  // Capture word m, bits 16m to 16m+15, at every word clock
  always @(posedge clk_tx_word_i) begin
    captured++;
    for (int i = 0; i < 16; i++) begin
      history[slot(captured * 16 + longint'(i))] = word_i[i];
    end
  end

  function automatic bit bit_at(longint index);
    if (index < 16 || index > captured * 16 + 15) return 1'b0;
    if (index <= captured * 16 + 15 - longint'(HistoryBits)) return 1'b0;
    return history[slot(index)];
  endfunction

  // Present the next cycle's bits, one word and the extra bits late
  always @(posedge clk_tx_i) begin
    cycle++;
    d_even_o <= bit_at(2 * (cycle + 1) - 16 - longint'(extra_bits_i));
    d_odd_o <= bit_at(2 * (cycle + 1) + 1 - 16 - longint'(extra_bits_i));
  end

endmodule
