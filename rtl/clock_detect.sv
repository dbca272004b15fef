// Forwarded clock detector

module clock_detect (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic fclk_div_i,
  input  logic start_i,
  output logic rise_o,
  output logic done_o,
  output logic pass_o
);

  localparam logic [4:0] GapLimit  = 5'd16;
  localparam logic [4:0] MinEdges  = 5'd4;

  logic       level_q;
  logic       toggle;
  logic       running_q;
  logic [5:0] word_q;
  logic [4:0] edges_q;
  logic [4:0] gap_q;
  logic       gap_fail_q;

  assign toggle = fclk_div_i ^ level_q;
  assign rise_o = fclk_div_i & ~level_q;

  // Count both edges of fclk/64 over 64 words and time the longest gap
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      level_q    <= 1'b0;
      running_q  <= 1'b0;
      word_q     <= 6'd0;
      edges_q    <= 5'd0;
      gap_q      <= 5'd0;
      gap_fail_q <= 1'b0;
      done_o     <= 1'b0;
      pass_o     <= 1'b0;
    end else begin
      level_q <= fclk_div_i;
      done_o  <= 1'b0;

      if (start_i) begin
        running_q  <= 1'b1;
        word_q     <= 6'd0;
        edges_q    <= 5'd0;
        gap_q      <= 5'd0;
        gap_fail_q <= 1'b0;
        pass_o     <= 1'b0;
      end else if (running_q) begin
        word_q <= word_q + 6'd1;

        if (toggle) begin
          gap_q <= 5'd0;
          if (edges_q != 5'd31) begin
            edges_q <= edges_q + 5'd1;
          end
        end else if (gap_q != GapLimit) begin
          gap_q <= gap_q + 5'd1;
        end else begin
          gap_fail_q <= 1'b1;
        end

        if (word_q == 6'd63) begin
          running_q <= 1'b0;
          done_o    <= 1'b1;
          pass_o    <= !gap_fail_q && (gap_q != GapLimit) && (edges_q >= MinEdges);
        end
      end
    end
  end

endmodule
