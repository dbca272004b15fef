// PRBS7 word checker

module prbs7_check (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  input  logic        clear_i,
  input  logic        count_i,
  output logic        error_o,
  output logic [15:0] count_o
);

  logic [15:0] last_q;
  logic [31:0] stream;
  logic [15:0] mismatch, long_run;

  assign stream = {word_i, last_q};

  // Check the recurrence and runs of eight equal bits
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      mismatch[i] = stream[16 + i] ^ stream[10 + i] ^ stream[9 + i];
      long_run[i] = (stream[9 + i +: 8] == 8'h00) || (stream[9 + i +: 8] == 8'hFF);
    end
  end

  // Keep the last word without a reset, since the next word replaces it
  always_ff @(posedge clk_i) begin
    last_q <= word_i;
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      error_o <= 1'b0;
      count_o <= 16'd0;
    end else begin
      error_o <= |(mismatch | long_run);
      if (clear_i) begin
        count_o <= 16'd0;
      end else if (count_i && error_o && (count_o != 16'hFFFF)) begin
        count_o <= count_o + 16'd1;
      end
    end
  end

endmodule
