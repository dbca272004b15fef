// Ring tuning and tracking

module ring_tune (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic       rise_i,
  input  logic       spd_early_i,
  input  logic       spd_late_i,
  input  logic       track_en_i,
  input  logic       track_sign_i,
  output logic [7:0] dac_code_o,
  output logic [6:0] spd_code_o,
  output logic       tuned_o,
  output logic       locked_o,
  output logic [7:0] count_o,
  output logic [7:0] band_low_o,
  output logic [7:0] band_high_o,
  output logic       acquire_fail_o,
  output logic       range_fail_o,
  output logic       spd_fail_o,
  output logic       clock_fail_o,
  output logic       lock_lost_o,
  output logic       clock_lost_o
);

  // Lock is a count of 32 +/-1 words over four periods of fclk/64
  localparam logic [7:0] CountLow  = 8'd31;
  localparam logic [7:0] CountHigh = 8'd33;

  // The reference keeps a crossing only if its middle sits this many codes above code 0, so that
  // tracking has room on both sides; the next crossing is half a period later, at most 104 codes
  // at ff_cold's 8 ps step, which leaves it at least 8 codes below code 127
  localparam logic [6:0] SpdMargin = 7'd8;

  typedef enum logic [3:0] {
    StIdle,
    StAcquire,
    StBandLow,
    StBandHigh,
    StCentre,
    StSpdStart,
    StSpdCoarse,
    StSpdFine,
    StHold,
    StFail
  } state_e;

  typedef enum logic [1:0] {
    PrIdle,
    PrSettle,
    PrFirst,
    PrCount
  } probe_e;

  state_e     state_q;
  probe_e     probe_q;

  // Probe engine
  logic       probe_start_q, probe_done_q, probe_locked_q, probe_slow_q, probe_dead_q;
  logic [7:0] probe_code_q;
  logic [2:0] settle_q;
  logic [5:0] gap_q;
  logic [1:0] rises_q;
  logic [7:0] count_q, count_end, probe_count_q;

  assign count_end = (count_q == 8'hFF) ? count_q : count_q + 8'd1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      probe_q        <= PrIdle;
      probe_done_q   <= 1'b0;
      probe_locked_q <= 1'b0;
      probe_slow_q   <= 1'b0;
      probe_dead_q   <= 1'b0;
      settle_q       <= 3'd0;
      gap_q          <= 6'd0;
      rises_q        <= 2'd0;
      count_q        <= 8'd0;
      probe_count_q  <= 8'd0;
    end else begin
      probe_done_q <= 1'b0;
      unique case (probe_q)
        PrIdle: begin
          if (probe_start_q) begin
            probe_q  <= PrSettle;
            settle_q <= 3'd0;
          end
        end

        // Wait 8 words for the DAC to settle
        PrSettle: begin
          settle_q <= settle_q + 3'd1;
          if (settle_q == 3'd7) begin
            probe_q <= PrFirst;
            gap_q   <= 6'd0;
          end
        end

        // Start counting on an fclk/64 edge
        PrFirst: begin
          gap_q <= gap_q + 6'd1;
          if (rise_i) begin
            probe_q <= PrCount;
            gap_q   <= 6'd0;
            rises_q <= 2'd0;
            count_q <= 8'd0;
          end else if (gap_q == 6'd63) begin
            probe_q        <= PrIdle;
            probe_done_q   <= 1'b1;
            probe_dead_q   <= 1'b1;
            probe_locked_q <= 1'b0;
          end
        end

        // Count words over four periods
        PrCount: begin
          count_q <= count_end;
          gap_q   <= gap_q + 6'd1;
          if (rise_i) begin
            gap_q   <= 6'd0;
            rises_q <= rises_q + 2'd1;
            if (rises_q == 2'd3) begin
              probe_q        <= PrIdle;
              probe_done_q   <= 1'b1;
              probe_dead_q   <= 1'b0;
              probe_locked_q <= (count_end >= CountLow) && (count_end <= CountHigh);
              probe_slow_q   <= (count_end < CountLow);
              probe_count_q  <= count_end;
            end
          end else if (gap_q == 6'd63) begin
            probe_q        <= PrIdle;
            probe_done_q   <= 1'b1;
            probe_dead_q   <= 1'b1;
            probe_locked_q <= 1'b0;
          end
        end

        default: probe_q <= PrIdle;
      endcase

      if (start_i) begin
        probe_q <= PrIdle;
      end
    end
  end

  // Search, reference and tracking
  logic       waiting_q;
  logic [2:0] bit_q;
  logic [7:0] acquire_q, anchor_q;
  logic [8:0] low_q, high_q;
  logic [7:0] midpoint;
  logic [7:0] centre;
  logic [3:0] dwell_q;
  logic [3:0] ones_early_q, ones_late_q;
  logic [3:0] ones_early_d, ones_late_d;
  logic       level_q, late_found_q;
  logic [6:0] late_code_q;
  logic [3:0] fine_steps_q;
  logic       late_flip, early_flip;
  logic [6:0] spd_middle;

  assign centre = 8'((9'(band_low_o) + 9'(band_high_o)) >> 1);
  assign ones_early_d = ones_early_q + 4'(spd_early_i);
  assign ones_late_d  = ones_late_q + 4'(spd_late_i);

  // A sampler has flipped when three of its four decisions oppose the level at code 0
  assign late_flip  = level_q ? (ones_late_d <= 4'd1) : (ones_late_d >= 4'd3);
  assign early_flip = level_q ? (ones_early_d <= 4'd1) : (ones_early_d >= 4'd3);

  // Middle of the late and early flip codes, where the reference sets spd_code
  assign spd_middle = 7'((8'(late_found_q ? late_code_q : spd_code_o) + 8'(spd_code_o)) >> 1);

  // Round down when searching for the low edge and up for the high edge
  assign midpoint = 8'((low_q + high_q + 9'(state_q == StBandHigh)) >> 1);

  // Watchdog and tracking in hold
  logic       armed_q;
  logic [1:0] watch_rises_q;
  logic [7:0] watch_count_q, watch_end;
  logic [4:0] watch_gap_q;
  logic [5:0] run_q;
  logic [6:0] run_early_q, run_late_q, run_early_d, run_late_d;
  logic [1:0] side_q, side;
  logic       step_down;

  assign watch_end   = (watch_count_q == 8'hFF) ? watch_count_q : watch_count_q + 8'd1;
  assign run_early_d = run_early_q + 7'(spd_early_i);
  assign run_late_d  = run_late_q + 7'(spd_late_i);

  // Both samplers agree when 56 of 64 decisions are equal
  always_comb begin
    side = 2'd0;
    if (run_early_d >= 7'd56 && run_late_d >= 7'd56) begin
      side = 2'd1;
    end else if (run_early_d <= 7'd8 && run_late_d <= 7'd8) begin
      side = 2'd2;
    end
  end

  // Both high means the crossing came early for a rising reference
  assign step_down = (side == 2'd1) ^ level_q ^ track_sign_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= StIdle;
      dac_code_o     <= 8'd128;
      spd_code_o     <= 7'd0;
      probe_start_q  <= 1'b0;
      probe_code_q   <= 8'd0;
      waiting_q      <= 1'b0;
      bit_q          <= 3'd7;
      acquire_q      <= 8'd0;
      anchor_q       <= 8'd0;
      low_q          <= 9'd0;
      high_q         <= 9'd0;
      band_low_o     <= 8'd0;
      band_high_o    <= 8'd0;
      dwell_q        <= 4'd0;
      ones_early_q   <= 4'd0;
      ones_late_q    <= 4'd0;
      level_q        <= 1'b0;
      count_o        <= 8'd0;
      locked_o       <= 1'b0;
      late_found_q   <= 1'b0;
      late_code_q    <= 7'd0;
      fine_steps_q   <= 4'd0;
      acquire_fail_o <= 1'b0;
      range_fail_o   <= 1'b0;
      spd_fail_o     <= 1'b0;
      clock_fail_o   <= 1'b0;
      lock_lost_o    <= 1'b0;
      clock_lost_o   <= 1'b0;
      armed_q        <= 1'b0;
      watch_rises_q  <= 2'd0;
      watch_count_q  <= 8'd0;
      watch_gap_q    <= 5'd0;
      run_q          <= 6'd0;
      run_early_q    <= 7'd0;
      run_late_q     <= 7'd0;
      side_q         <= 2'd0;
    end else begin
      probe_start_q  <= 1'b0;
      acquire_fail_o <= 1'b0;
      range_fail_o   <= 1'b0;
      spd_fail_o     <= 1'b0;
      clock_fail_o   <= 1'b0;
      lock_lost_o    <= 1'b0;
      clock_lost_o   <= 1'b0;

      if (probe_done_q) begin
        count_o  <= probe_count_q;
        locked_o <= probe_locked_q;
      end

      unique case (state_q)
        StIdle: ;

        // Binary search of the eight bits towards the injected frequency
        StAcquire: begin
          if (!waiting_q) begin
            waiting_q     <= 1'b1;
            probe_start_q <= 1'b1;
            probe_code_q  <= acquire_q | (8'd1 << bit_q);
            dac_code_o    <= acquire_q | (8'd1 << bit_q);
          end else if (probe_done_q) begin
            waiting_q <= 1'b0;
            if (probe_dead_q) begin
              clock_fail_o <= 1'b1;
              state_q      <= StFail;
            end else if (probe_locked_q) begin
              anchor_q <= probe_code_q;
              low_q    <= 9'd0;
              high_q   <= {1'b0, probe_code_q};
              state_q  <= StBandLow;
            end else begin
              if (probe_slow_q) begin
                acquire_q <= probe_code_q;
              end
              if (bit_q == 3'd0) begin
                acquire_fail_o <= 1'b1;
                state_q        <= StFail;
              end else begin
                bit_q <= bit_q - 3'd1;
              end
            end
          end
        end

        // Lowest locked code
        StBandLow: begin
          if (low_q >= high_q) begin
            band_low_o <= high_q[7:0];
            low_q      <= {1'b0, anchor_q};
            high_q     <= 9'd255;
            state_q    <= StBandHigh;
          end else if (!waiting_q) begin
            waiting_q     <= 1'b1;
            probe_start_q <= 1'b1;
            probe_code_q  <= midpoint;
            dac_code_o    <= midpoint;
          end else if (probe_done_q) begin
            waiting_q <= 1'b0;
            if (probe_dead_q) begin
              clock_fail_o <= 1'b1;
              state_q      <= StFail;
            end else if (probe_locked_q) begin
              high_q <= {1'b0, probe_code_q};
            end else begin
              low_q <= {1'b0, probe_code_q} + 9'd1;
            end
          end
        end

        // Highest locked code
        StBandHigh: begin
          if (low_q >= high_q) begin
            band_high_o <= low_q[7:0];
            dwell_q     <= 4'd0;
            state_q     <= StCentre;
          end else if (!waiting_q) begin
            waiting_q     <= 1'b1;
            probe_start_q <= 1'b1;
            probe_code_q  <= midpoint;
            dac_code_o    <= midpoint;
          end else if (probe_done_q) begin
            waiting_q <= 1'b0;
            if (probe_dead_q) begin
              clock_fail_o <= 1'b1;
              state_q      <= StFail;
            end else if (probe_locked_q) begin
              low_q <= {1'b0, probe_code_q};
            end else begin
              high_q <= {1'b0, probe_code_q} - 9'd1;
            end
          end
        end

        // Move to the band midpoint, or stop at the edge of the tuning range
        StCentre: begin
          if (dwell_q == 4'd0) begin
            if (centre < 8'd16 || centre > 8'd239) begin
              range_fail_o <= 1'b1;
              state_q      <= StFail;
            end else begin
              dac_code_o <= centre;
              dwell_q    <= 4'd1;
            end
          end else begin
            dwell_q <= dwell_q + 4'd1;
            if (dwell_q == 4'd8) begin
              spd_code_o   <= 7'd0;
              dwell_q      <= 4'd0;
              ones_late_q  <= 4'd0;
              ones_early_q <= 4'd0;
              state_q      <= StSpdStart;
            end
          end
        end

        // Take the late sampler's level at code 0 over 8 words
        StSpdStart: begin
          dwell_q <= dwell_q + 4'd1;
          if (dwell_q >= 4'd3) begin
            ones_late_q <= ones_late_d;
          end
          if (dwell_q == 4'd10) begin
            level_q      <= (ones_late_d >= 4'd4);
            spd_code_o   <= 7'd4;
            dwell_q      <= 4'd0;
            ones_late_q  <= 4'd0;
            ones_early_q <= 4'd0;
            state_q      <= StSpdCoarse;
          end
        end

        // Every fourth code until the late sampler flips
        StSpdCoarse: begin
          dwell_q <= dwell_q + 4'd1;
          if (dwell_q >= 4'd3) begin
            ones_late_q  <= ones_late_d;
            ones_early_q <= ones_early_d;
          end
          if (dwell_q == 4'd6) begin
            dwell_q      <= 4'd0;
            ones_late_q  <= 4'd0;
            ones_early_q <= 4'd0;
            if (late_flip) begin
              spd_code_o   <= spd_code_o - 7'd3;
              fine_steps_q <= 4'd0;
              late_found_q <= 1'b0;
              state_q      <= StSpdFine;
            end else if (spd_code_o >= 7'd124) begin
              spd_fail_o <= 1'b1;
              state_q    <= StFail;
            end else begin
              spd_code_o <= spd_code_o + 7'd4;
            end
          end
        end

        // Single codes through both flips, then the middle of the dead band
        StSpdFine: begin
          dwell_q <= dwell_q + 4'd1;
          if (dwell_q >= 4'd3) begin
            ones_late_q  <= ones_late_d;
            ones_early_q <= ones_early_d;
          end
          if (dwell_q == 4'd6) begin
            dwell_q      <= 4'd0;
            ones_late_q  <= 4'd0;
            ones_early_q <= 4'd0;
            if ((late_found_q || late_flip) && early_flip && spd_middle < SpdMargin) begin
              // Too near code 0: the tap now rests at the other level, so sweep on to the next
              // crossing, whose polarity is the opposite
              level_q    <= !level_q;
              spd_code_o <= spd_code_o + 7'd4;
              state_q    <= StSpdCoarse;
            end else if ((late_found_q || late_flip) && early_flip) begin
              spd_code_o <= spd_middle;
              armed_q    <= 1'b0;
              run_q      <= 6'd0;
              run_early_q <= 7'd0;
              run_late_q <= 7'd0;
              side_q     <= 2'd0;
              state_q    <= StHold;
            end else if (fine_steps_q == 4'd15 || spd_code_o == 7'd127) begin
              spd_fail_o <= 1'b1;
              state_q    <= StFail;
            end else begin
              if (!late_found_q && late_flip) begin
                late_found_q <= 1'b1;
                late_code_q  <= spd_code_o;
              end
              fine_steps_q <= fine_steps_q + 4'd1;
              spd_code_o   <= spd_code_o + 7'd1;
            end
          end
        end

        // Frozen code, count watchdog, and tracking in data mode
        StHold: begin
          watch_count_q <= watch_end;
          if (watch_gap_q != 5'd31) begin
            watch_gap_q <= watch_gap_q + 5'd1;
          end
          if (rise_i) begin
            watch_gap_q <= 5'd0;
            if (!armed_q) begin
              armed_q       <= 1'b1;
              watch_rises_q <= 2'd0;
              watch_count_q <= 8'd0;
            end else begin
              watch_rises_q <= watch_rises_q + 2'd1;
              if (watch_rises_q == 2'd3) begin
                watch_count_q <= 8'd0;
                count_o       <= watch_end;
                locked_o      <= (watch_end >= CountLow) && (watch_end <= CountHigh);
                if (watch_end < CountLow || watch_end > CountHigh) begin
                  lock_lost_o <= 1'b1;
                end
              end
            end
          end else if (armed_q && watch_gap_q == 5'd16) begin
            clock_lost_o <= 1'b1;
            armed_q      <= 1'b0;
          end

          if (!track_en_i) begin
            run_q       <= 6'd0;
            run_early_q <= 7'd0;
            run_late_q  <= 7'd0;
            side_q      <= 2'd0;
          end else begin
            run_q       <= run_q + 6'd1;
            run_early_q <= run_early_d;
            run_late_q  <= run_late_d;
            if (run_q == 6'd63) begin
              run_early_q <= 7'd0;
              run_late_q  <= 7'd0;
              if (side != 2'd0 && side == side_q) begin
                side_q <= 2'd0;
                if (step_down && dac_code_o != 8'd0) begin
                  dac_code_o <= dac_code_o - 8'd1;
                end else if (!step_down && dac_code_o != 8'd255) begin
                  dac_code_o <= dac_code_o + 8'd1;
                end
              end else begin
                side_q <= side;
              end
            end
          end
        end

        StFail: ;

        default: state_q <= StFail;
      endcase

      if (start_i) begin
        state_q   <= StAcquire;
        waiting_q <= 1'b0;
        bit_q     <= 3'd7;
        acquire_q <= 8'd0;
      end
    end
  end

  // A restart takes tuned away at once, before the state leaves hold
  assign tuned_o = (state_q == StHold) && !start_i;

endmodule
