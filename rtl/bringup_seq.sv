// Bring-up sequencer

module bringup_seq
  import benilo_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        restart_i,

  // Sideband
  output logic        sb_start_o,
  output logic        sb_abort_o,
  output logic [1:0]  sb_cmd_o,
  output logic [4:0]  sb_lane_o,
  input  logic        sb_done_i,

  // Steps
  output logic        detect_start_o,
  input  logic        detect_done_i,
  input  logic        detect_pass_i,
  output logic        tune_start_o,
  input  logic        tuned_i,
  input  logic        tune_fail_i,
  input  logic        watchdog_i,
  output logic        track_en_o,
  output logic        eye_start_o,
  input  logic        eye_done_i,
  input  logic [16:0] eye_broken_i,
  output logic        align_start_o,
  input  logic        align_done_i,
  input  logic [16:0] align_found_i,

  // Checkers and lane map
  output logic        check_aligned_o,
  output logic        check_clear_o,
  output logic        check_count_o,
  input  logic [15:0] check_error_i,
  output logic [4:0]  broken_lane_o,
  output logic [16:0] broken_o,

  // Status
  output logic [3:0]  state_o,
  output logic        trained_o,
  output logic [15:0] train_words_o,
  output logic        detect_flag_o,
  output logic        tune_flag_o,
  output logic        sideband_flag_o,
  output logic        eye_flag_o,
  output logic        align_flag_o,
  output logic        repair_flag_o,
  output logic        verify_flag_o
);

  typedef enum logic [3:0] {
    StStart,
    StSbPrbs,
    StDetect,
    StTune,
    StEye,
    StSbFrame,
    StAlign,
    StRepair,
    StSbRemap,
    StVerify,
    StSbData,
    StFlush,
    StData,
    StFail
  } state_e;

  state_e      state_q;
  logic [11:0] timer_q;
  logic [11:0] limit;
  logic [16:0] broken;
  logic [4:0]  broken_count;
  logic [4:0]  first_broken;
  logic        after_tune;

  assign after_tune = (state_q != StStart) && (state_q != StSbPrbs) && (state_q != StDetect) &&
                      (state_q != StTune) && (state_q != StFail);

  // Time-out of every state in words
  always_comb begin
    unique case (state_q)
      StSbPrbs, StSbFrame, StSbRemap, StSbData: limit = 12'd255;
      StDetect:                                 limit = 12'd255;
      StTune:                                   limit = 12'd4095;
      StEye:                                    limit = 12'd1023;
      StAlign, StVerify, StFlush:               limit = 12'd127;
      default:                                  limit = 12'd4095;
    endcase
  end

  // Broken lanes after eye search and bit slip
  always_comb begin
    broken       = eye_broken_i | ~align_found_i;
    broken_count = 5'd0;
    first_broken = NoLane;
    for (int lane = 16; lane >= 0; lane--) begin
      if (broken[lane]) begin
        first_broken = 5'(lane);
      end
    end
    for (int lane = 0; lane < 17; lane++) begin
      broken_count = broken_count + 5'(broken[lane]);
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q         <= StStart;
      timer_q         <= 12'd0;
      sb_start_o      <= 1'b0;
      sb_abort_o      <= 1'b0;
      sb_cmd_o        <= 2'd0;
      sb_lane_o       <= NoLane;
      detect_start_o  <= 1'b0;
      tune_start_o    <= 1'b0;
      eye_start_o     <= 1'b0;
      align_start_o   <= 1'b0;
      check_clear_o   <= 1'b0;
      check_count_o   <= 1'b0;
      check_aligned_o <= 1'b0;
      track_en_o      <= 1'b0;
      broken_lane_o   <= NoLane;
      broken_o        <= '0;
      train_words_o   <= 16'd0;
      detect_flag_o   <= 1'b0;
      tune_flag_o     <= 1'b0;
      sideband_flag_o <= 1'b0;
      eye_flag_o      <= 1'b0;
      align_flag_o    <= 1'b0;
      repair_flag_o   <= 1'b0;
      verify_flag_o   <= 1'b0;
    end else begin
      sb_start_o      <= 1'b0;
      sb_abort_o      <= 1'b0;
      detect_start_o  <= 1'b0;
      tune_start_o    <= 1'b0;
      eye_start_o     <= 1'b0;
      align_start_o   <= 1'b0;
      check_clear_o   <= 1'b0;
      detect_flag_o   <= 1'b0;
      tune_flag_o     <= 1'b0;
      sideband_flag_o <= 1'b0;
      eye_flag_o      <= 1'b0;
      align_flag_o    <= 1'b0;
      repair_flag_o   <= 1'b0;
      verify_flag_o   <= 1'b0;

      // Count words of the state and of the whole training
      timer_q <= timer_q + 12'd1;
      if (state_q != StData && state_q != StFail && train_words_o != 16'hFFFF) begin
        train_words_o <= train_words_o + 16'd1;
      end

      unique case (state_q)
        // Send PRBS and reset both lane maps
        StStart: begin
          broken_lane_o   <= NoLane;
          broken_o        <= '0;
          track_en_o      <= 1'b0;
          check_aligned_o <= 1'b0;
          check_count_o   <= 1'b0;
          sb_cmd_o        <= CmdPrbs;
          sb_lane_o       <= NoLane;
          sb_start_o      <= 1'b1;
          state_q         <= StSbPrbs;
          timer_q         <= 12'd0;
        end

        StSbPrbs: begin
          if (sb_done_i) begin
            detect_start_o <= 1'b1;
            state_q        <= StDetect;
            timer_q        <= 12'd0;
          end
        end

        // Retry clock detect until the forwarded clock is seen
        StDetect: begin
          if (detect_done_i) begin
            if (detect_pass_i) begin
              tune_start_o <= 1'b1;
              state_q      <= StTune;
              timer_q      <= 12'd0;
            end else begin
              detect_flag_o  <= 1'b1;
              detect_start_o <= 1'b1;
              timer_q        <= 12'd0;
            end
          end
        end

        StTune: begin
          if (tune_fail_i) begin
            state_q <= StFail;
          end else if (tuned_i) begin
            eye_start_o <= 1'b1;
            state_q     <= StEye;
            timer_q     <= 12'd0;
          end
        end

        StEye: begin
          if (eye_done_i) begin
            sb_cmd_o   <= CmdFrame;
            sb_lane_o  <= NoLane;
            sb_start_o <= 1'b1;
            state_q    <= StSbFrame;
            timer_q    <= 12'd0;
          end
        end

        StSbFrame: begin
          if (sb_done_i) begin
            align_start_o <= 1'b1;
            state_q       <= StAlign;
            timer_q       <= 12'd0;
          end
        end

        StAlign: begin
          if (align_done_i) begin
            state_q   <= StRepair;
            timer_q   <= 12'd0;
          end
        end

        // Remap one broken lane onto the spare, or send PRBS again for the verify
        StRepair: begin
          broken_o <= broken;
          if (broken_count > 5'd1) begin
            repair_flag_o <= 1'b1;
            state_q       <= StFail;
          end else begin
            broken_lane_o <= first_broken;
            sb_cmd_o      <= (first_broken < NoLane) ? CmdRemap : CmdPrbs;
            sb_lane_o     <= first_broken;
            sb_start_o    <= 1'b1;
            state_q       <= StSbRemap;
            timer_q       <= 12'd0;
          end
        end

        StSbRemap: begin
          if (sb_done_i) begin
            check_aligned_o <= 1'b1;
            check_clear_o   <= 1'b1;
            state_q         <= StVerify;
            timer_q         <= 12'd0;
          end
        end

        // Check PRBS7 on the 16 mapped, aligned lanes
        StVerify: begin
          check_count_o <= (timer_q >= 12'd8);
          if (timer_q >= 12'd8 && |check_error_i) begin
            verify_flag_o <= 1'b1;
            check_count_o <= 1'b0;
            state_q       <= StFail;
          end else if (timer_q == 12'd40) begin
            check_count_o <= 1'b0;
            sb_cmd_o      <= CmdData;
            sb_lane_o     <= broken_lane_o;
            sb_start_o    <= 1'b1;
            state_q       <= StSbData;
            timer_q       <= 12'd0;
          end
        end

        StSbData: begin
          if (sb_done_i) begin
            state_q <= StFlush;
            timer_q <= 12'd0;
          end
        end

        // Let the last words of the PRBS verify leave the receive path
        StFlush: begin
          if (timer_q == 12'd15) begin
            track_en_o <= 1'b1;
            state_q    <= StData;
            timer_q    <= 12'd0;
          end
        end

        StData: ;

        StFail: begin
          track_en_o <= 1'b0;
        end

        default: state_q <= StFail;
      endcase

      // Time-out of the present state
      if (timer_q == limit && state_q != StData && state_q != StFail) begin
        state_q <= StFail;
        unique case (state_q)
          StSbPrbs, StSbFrame, StSbRemap, StSbData: begin
            sideband_flag_o <= 1'b1;
            sb_abort_o      <= 1'b1;
          end
          StDetect: detect_flag_o <= 1'b1;
          StTune:   tune_flag_o   <= 1'b1;
          StEye:    eye_flag_o    <= 1'b1;
          StAlign:  align_flag_o  <= 1'b1;
          default:  verify_flag_o <= 1'b1;
        endcase
      end

      // Restart on request, or when the watchdog fires after tuning
      if (restart_i || (watchdog_i && after_tune)) begin
        state_q       <= StStart;
        timer_q       <= 12'd0;
        train_words_o <= 16'd0;
        sb_abort_o    <= 1'b1;
      end
    end
  end

  assign state_o   = state_q;
  assign trained_o = (state_q == StData);

endmodule
