// PRBS7 word generator

module prbs7_gen #(
  parameter logic [6:0] Seed = 7'h7F
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  output logic [15:0] word_o
);

  logic [6:0]  state_q, state_d;
  logic [15:0] word_d;

  // Run the x^7 + x^6 + 1 recurrence over one word, bit 0 first
  always_comb begin
    state_d = state_q;
    word_d  = 16'd0;
    for (int i = 0; i < 16; i++) begin
      word_d[i] = state_d[5] ^ state_d[6];
      state_d   = {state_d[5:0], word_d[i]};
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= Seed;
      word_o  <= 16'd0;
    end else begin
      state_q <= state_d;
      word_o  <= word_d;
    end
  end

endmodule
