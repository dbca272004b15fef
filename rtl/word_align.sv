// Bit slip and word delay

module word_align
  import benilo_pkg::*;
(
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              start_i,
  input  logic [16:0][15:0] words_i,
  output logic [16:0][15:0] words_o,
  output logic              done_o,
  output logic [16:0]       found_o,
  output logic [16:0][3:0]  slip_o,
  output logic [16:0][1:0]  delay_o
);

  // Five framing periods
  localparam logic [5:0] WindowWords = 6'd40;

  logic                    running_q;
  logic [5:0]              word_q;
  logic [2:0]              frame_phase_q;
  logic [16:0][15:0]       last_q;
  logic [16:0]             seen_q, confirmed_q;
  logic [16:0][2:0]        seen_phase_q;
  logic [16:0]             match_any;
  logic [16:0][3:0]        match_slip;
  logic [16:0][31:0]       stream;
  logic [31:0]             lane_stream;

  // Find the rotation at which a word is the framing word
  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      lane_stream      = {words_i[lane], last_q[lane]};
      stream[lane]     = lane_stream;
      match_any[lane]  = 1'b0;
      match_slip[lane] = 4'd0;
      for (int slip = 15; slip >= 0; slip--) begin
        if (lane_stream[slip +: 16] == FrameWord) begin
          match_any[lane]  = 1'b1;
          match_slip[lane] = 4'(slip);
        end
      end
    end
  end

  // Delay every lane to the latest one, whose phase has no lane in the four phases after it
  logic [7:0]       present;
  logic [2:0]       latest, latest_q;
  logic [1:0]       finish_q;
  logic [16:0][2:0] lag;

  always_comb begin
    present = 8'd0;
    for (int lane = 0; lane < 17; lane++) begin
      if (confirmed_q[lane]) begin
        present[seen_phase_q[lane]] = 1'b1;
      end
    end
    latest = 3'd0;
    for (int phase = 0; phase < 8; phase++) begin
      if (present[phase] && !present[(phase + 1) % 8] && !present[(phase + 2) % 8] &&
          !present[(phase + 3) % 8] && !present[(phase + 4) % 8]) begin
        latest = 3'(phase);
      end
    end
    for (int lane = 0; lane < 17; lane++) begin
      lag[lane] = latest_q - seen_phase_q[lane];
    end
  end

  // Register the latest phase, so that the window closes two words after its last match
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      latest_q <= 3'd0;
    end else begin
      latest_q <= latest;
    end
  end

  // Register each lane's match with its framing phase, since the rotation search is too deep to
  // share a clock with the update below
  logic [16:0]      match_any_q;
  logic [16:0][3:0] match_slip_q;
  logic [2:0]       match_phase_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      match_any_q   <= '0;
      match_slip_q  <= '0;
      match_phase_q <= 3'd0;
    end else begin
      match_any_q   <= match_any;
      match_slip_q  <= match_slip;
      match_phase_q <= frame_phase_q;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      running_q     <= 1'b0;
      word_q        <= 6'd0;
      frame_phase_q <= 3'd0;
      finish_q      <= 2'b00;
      seen_q        <= '0;
      confirmed_q   <= '0;
      seen_phase_q  <= '0;
      done_o        <= 1'b0;
      found_o       <= '0;
      slip_o        <= '0;
      delay_o       <= '0;
    end else begin
      frame_phase_q <= frame_phase_q + 3'd1;
      done_o        <= 1'b0;
      finish_q      <= {finish_q[0], 1'b0};

      // Take a rotation once it repeats one framing period later
      if (running_q) begin
        word_q <= word_q + 6'd1;
        for (int lane = 0; lane < 17; lane++) begin
          if (match_any_q[lane] && !confirmed_q[lane]) begin
            if (seen_q[lane] && match_slip_q[lane] == slip_o[lane] &&
                match_phase_q == seen_phase_q[lane]) begin
              confirmed_q[lane] <= 1'b1;
            end else begin
              seen_q[lane]       <= 1'b1;
              slip_o[lane]       <= match_slip_q[lane];
              seen_phase_q[lane] <= match_phase_q;
            end
          end
        end
        if (word_q == WindowWords - 6'd1) begin
          running_q <= 1'b0;
          finish_q  <= 2'b01;
        end
      end

      // Report once latest_q holds the closed window
      if (finish_q[1]) begin
        done_o <= 1'b1;
        for (int lane = 0; lane < 17; lane++) begin
          found_o[lane] <= confirmed_q[lane] && (lag[lane] <= 3'd3);
          delay_o[lane] <= confirmed_q[lane] && (lag[lane] <= 3'd3) ? 2'(lag[lane]) : 2'd0;
        end
      end

      if (start_i) begin
        running_q   <= 1'b1;
        finish_q    <= 2'b00;
        word_q      <= 6'd0;
        seen_q      <= '0;
        confirmed_q <= '0;
        found_o     <= '0;
      end
    end
  end

  // Slip, then delay by whole words
  // The word pipeline carries no reset, because every word flushes it within four clocks and a
  // reset on its 1,360 flops would load the reset tree for nothing.
  logic [16:0][15:0] slipped_q;
  logic [2:0][16:0][15:0] delayed_q;

  for (genvar lane = 0; lane < 17; lane++) begin : gen_slip
    always_ff @(posedge clk_i) begin
      slipped_q[lane] <= stream[lane][{1'b0, slip_o[lane]} +: 16];
    end
  end

  always_ff @(posedge clk_i) begin
    last_q    <= words_i;
    delayed_q <= {delayed_q[1:0], slipped_q};
  end

  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      unique case (delay_o[lane])
        2'd0: words_o[lane] = slipped_q[lane];
        2'd1: words_o[lane] = delayed_q[0][lane];
        2'd2: words_o[lane] = delayed_q[1][lane];
        default: words_o[lane] = delayed_q[2][lane];
      endcase
    end
  end

endmodule
