// benilo receive controller

module benilo_rx
  import benilo_pkg::*;
(
  input  logic              clk_word_i,
  input  logic              rst_ni,
  input  logic              clk_fwd_i,

  // Clock path and lanes
  output logic [7:0]        dac_code_o,
  output logic [2:0]        phase_sel_o,
  output logic [16:0][6:0]  deskew_code_o,
  output logic [6:0]        spd_code_o,
  input  logic              spd_early_i,
  input  logic              spd_late_i,
  output logic              term_en_o,
  input  logic [16:0][15:0] rx_word_i,
  output logic [15:0][15:0] rx_data_o,

  // Sideband
  output logic              sb_req_o,
  output logic [1:0]        sb_cmd_o,
  output logic [4:0]        sb_lane_o,
  input  logic              sb_ack_i,

  // Register port
  input  logic              reg_we_i,
  input  logic [3:0]        reg_addr_i,
  input  logic [15:0]       reg_wdata_i,
  output logic [15:0]       reg_rdata_o
);

  // Release reset on the word clock
  logic rst_n;

  synchroniser u_reset_sync (
    .clk_i  (clk_word_i),
    .rst_ni,
    .d_i    (1'b1),
    .q_o    (rst_n)
  );

  // Registers
  logic [2:0][15:0] ctrl;
  logic [2:0]       written;
  logic [15:0]      flag_set, flags;
  logic [15:0][15:0] status;
  logic             restart;
  logic             track_hold, track_sign;
  logic [4:0]       lane_sel;

  regs #(
    .NumCtrl   (3),
    .CtrlReset ({16'h0000, 16'h0000, 16'h0002})
  ) u_regs (
    .clk_i      (clk_word_i),
    .rst_ni     (rst_n),
    .we_i       (reg_we_i),
    .addr_i     (reg_addr_i),
    .wdata_i    (reg_wdata_i),
    .rdata_o    (reg_rdata_o),
    .ctrl_o     (ctrl),
    .written_o  (written),
    .flag_set_i (flag_set),
    .flags_o    (flags),
    .status_i   (status)
  );

  assign term_en_o  = ctrl[0][1];
  assign track_sign = ctrl[0][2];
  assign track_hold = ctrl[0][3];
  assign lane_sel   = ctrl[1][4:0];

  // Restart on request and on a change of route mode
  logic term_en_q;

  always_ff @(posedge clk_word_i or negedge rst_n) begin
    if (!rst_n) begin
      term_en_q <= 1'b1;
    end else begin
      term_en_q <= term_en_o;
    end
  end

  assign restart = (written[0] && ctrl[0][0]) || (term_en_q != term_en_o);

  // Forwarded clock divided by 64, into the word clock
  logic fclk_div, fclk_div_sync;

  fclk_div u_fclk_div (
    .clk_fwd_i,
    .rst_ni,
    .div_o     (fclk_div)
  );

  synchroniser u_fclk_sync (
    .clk_i  (clk_word_i),
    .rst_ni (rst_n),
    .d_i    (fclk_div),
    .q_o    (fclk_div_sync)
  );

  // SPD samplers
  logic [1:0] spd_sync;

  synchroniser #(.Width(2)) u_spd_sync (
    .clk_i  (clk_word_i),
    .rst_ni (rst_n),
    .d_i    ({spd_late_i, spd_early_i}),
    .q_o    (spd_sync)
  );

  // Clock detect
  logic detect_start, detect_done, detect_pass, fclk_rise;

  clock_detect u_clock_detect (
    .clk_i      (clk_word_i),
    .rst_ni     (rst_n),
    .fclk_div_i (fclk_div_sync),
    .start_i    (detect_start),
    .rise_o     (fclk_rise),
    .done_o     (detect_done),
    .pass_o     (detect_pass)
  );

  // Ring tuning
  logic       tune_start, tuned, track_en, locked;
  logic [7:0] tune_code, lock_count, band_low, band_high;
  logic       acquire_fail, range_fail, spd_fail, clock_fail, lock_lost, clock_lost;

  ring_tune u_ring_tune (
    .clk_i          (clk_word_i),
    .rst_ni         (rst_n),
    .start_i        (tune_start),
    .rise_i         (fclk_rise),
    .spd_early_i    (spd_sync[0]),
    .spd_late_i     (spd_sync[1]),
    .track_en_i     (track_en && !track_hold),
    .track_sign_i   (track_sign),
    .dac_code_o     (tune_code),
    .spd_code_o     (spd_code_o),
    .tuned_o        (tuned),
    .locked_o       (locked),
    .count_o        (lock_count),
    .band_low_o     (band_low),
    .band_high_o    (band_high),
    .acquire_fail_o (acquire_fail),
    .range_fail_o   (range_fail),
    .spd_fail_o     (spd_fail),
    .clock_fail_o   (clock_fail),
    .lock_lost_o    (lock_lost),
    .clock_lost_o   (clock_lost)
  );

  assign dac_code_o = ctrl[2][8] ? ctrl[2][7:0] : tune_code;

  // Eye search on the raw words
  logic              eye_start, eye_done;
  logic [16:0]       eye_broken;
  logic [2:0]        eye_phase;
  logic [16:0]       check_error;

  eye_search u_eye_search (
    .clk_i         (clk_word_i),
    .rst_ni        (rst_n),
    .start_i       (eye_start),
    .error_i       (check_error),
    .phase_sel_o   (eye_phase),
    .deskew_code_o (deskew_code_o),
    .done_o        (eye_done),
    .broken_o      (eye_broken)
  );

  assign phase_sel_o = ctrl[2][12] ? ctrl[2][11:9] : eye_phase;

  // Bit slip and word delay
  logic              align_start, align_done;
  logic [16:0]       align_found;
  logic [16:0][15:0] aligned;
  logic [16:0][3:0]  slip;
  logic [16:0][1:0]  delay;

  word_align u_word_align (
    .clk_i   (clk_word_i),
    .rst_ni  (rst_n),
    .start_i (align_start),
    .words_i (rx_word_i),
    .words_o (aligned),
    .done_o  (align_done),
    .found_o (align_found),
    .slip_o  (slip),
    .delay_o (delay)
  );

  // Lane map
  logic [4:0]        broken_lane;
  logic [16:0][15:0] mapped;

  lane_map #(.Receive(1'b1)) u_lane_map (
    .broken_i (broken_lane),
    .in_i     (aligned),
    .out_o    (mapped)
  );

  // Register the mapped words once, for the data port and for the verify's checkers
  logic [16:0][15:0] mapped_q;

  always_ff @(posedge clk_word_i or negedge rst_n) begin
    if (!rst_n) begin
      mapped_q <= '0;
    end else begin
      mapped_q <= mapped;
    end
  end

  assign rx_data_o = mapped_q[15:0];

  // PRBS7 checkers, on raw words for the eye search and on mapped words for the verify
  logic              check_aligned, check_clear, check_count;
  logic [16:0][15:0] check_count_value;

  // Copy the checkers' source select into every lane one word later, so that no single register
  // drives all 272 word muxes; counting starts 8 words after the select changes, and the flow
  // keeps the copies apart (flow/keep.tcl)
  logic check_aligned_lane_q [17];

  always_ff @(posedge clk_word_i or negedge rst_n) begin
    if (!rst_n) begin
      for (int lane = 0; lane < 17; lane++) begin
        check_aligned_lane_q[lane] <= 1'b0;
      end
    end else begin
      for (int lane = 0; lane < 17; lane++) begin
        check_aligned_lane_q[lane] <= check_aligned;
      end
    end
  end

  for (genvar lane = 0; lane < 17; lane++) begin : gen_check
    prbs7_check u_check (
      .clk_i   (clk_word_i),
      .rst_ni  (rst_n),
      .word_i  (check_aligned_lane_q[lane] ? mapped_q[lane] : rx_word_i[lane]),
      .clear_i (check_clear),
      .count_i (check_count),
      .error_o (check_error[lane]),
      .count_o (check_count_value[lane])
    );
  end

  // Sideband requester
  logic       sb_start, sb_abort, sb_done, sb_busy;
  logic [1:0] seq_cmd;
  logic [4:0] seq_lane;

  sideband_req u_sideband_req (
    .clk_i   (clk_word_i),
    .rst_ni  (rst_n),
    .start_i (sb_start),
    .cmd_i   (seq_cmd),
    .lane_i  (seq_lane),
    .abort_i (sb_abort),
    .busy_o  (sb_busy),
    .done_o  (sb_done),
    .req_o   (sb_req_o),
    .cmd_o   (sb_cmd_o),
    .lane_o  (sb_lane_o),
    .ack_i   (sb_ack_i)
  );

  // Sequencer
  logic [3:0]  seq_state;
  logic        trained;
  logic [15:0] train_words;
  logic [16:0] broken;
  logic        detect_flag, tune_flag, sideband_flag, eye_flag, align_flag;
  logic        repair_flag, verify_flag;

  bringup_seq u_bringup_seq (
    .clk_i           (clk_word_i),
    .rst_ni          (rst_n),
    .restart_i       (restart),
    .sb_start_o      (sb_start),
    .sb_abort_o      (sb_abort),
    .sb_cmd_o        (seq_cmd),
    .sb_lane_o       (seq_lane),
    .sb_done_i       (sb_done),
    .detect_start_o  (detect_start),
    .detect_done_i   (detect_done),
    .detect_pass_i   (detect_pass),
    .tune_start_o    (tune_start),
    .tuned_i         (tuned),
    .tune_fail_i     (acquire_fail || range_fail || spd_fail || clock_fail),
    .watchdog_i      (lock_lost || clock_lost),
    .track_en_o      (track_en),
    .eye_start_o     (eye_start),
    .eye_done_i      (eye_done),
    .eye_broken_i    (eye_broken),
    .align_start_o   (align_start),
    .align_done_i    (align_done),
    .align_found_i   (align_found),
    .check_aligned_o (check_aligned),
    .check_clear_o   (check_clear),
    .check_count_o   (check_count),
    .check_error_i   (check_error[15:0]),
    .broken_lane_o   (broken_lane),
    .broken_o        (broken),
    .state_o         (seq_state),
    .trained_o       (trained),
    .train_words_o   (train_words),
    .detect_flag_o   (detect_flag),
    .tune_flag_o     (tune_flag),
    .sideband_flag_o (sideband_flag),
    .eye_flag_o      (eye_flag),
    .align_flag_o    (align_flag),
    .repair_flag_o   (repair_flag),
    .verify_flag_o   (verify_flag)
  );

  // Flags
  assign flag_set = {4'd0, clock_lost, lock_lost, verify_flag, repair_flag, align_flag, eye_flag,
                     sideband_flag, tune_flag || clock_fail, spd_fail, range_fail, acquire_fail,
                     detect_flag};

  // Status registers, selected lane where it applies
  // The selected lane's words are registered before the read mux, because the 17-way selection
  // and the read mux do not fit one word clock at the cold slow corner; they read one word late.
  // The clamped lane select is registered too, so that the selection starts from its own flops
  // and not from the register port's compare, and a new select reads one more word late.
  logic [4:0]       lane_q;
  logic [1:0][15:0] lane_status_q;

  always_ff @(posedge clk_word_i or negedge rst_n) begin
    if (!rst_n) begin
      lane_q        <= 5'd0;
      lane_status_q <= '0;
    end else begin
      lane_q           <= (lane_sel > 5'd16) ? 5'd16 : lane_sel;
      lane_status_q[0] <= {2'd0, delay[lane_q], slip[lane_q], broken[lane_q],
                           deskew_code_o[lane_q]};
      lane_status_q[1] <= check_count_value[lane_q];
    end
  end

  always_comb begin
    status     = '0;
    status[4]  = {sb_busy, broken_lane, 3'd0, tuned, locked, trained, seq_state};
    status[5]  = {lock_count, dac_code_o};
    status[6]  = {band_high, band_low};
    status[7]  = {5'd0, phase_sel_o, 1'b0, spd_code_o};
    status[8]  = lane_status_q[0];
    status[9]  = lane_status_q[1];
    status[10] = train_words;
  end

  // Flags and control bits that are read back only through the register port
  logic unused;
  assign unused = ^{flags, written[2:1], ctrl[0][15:4], ctrl[1][15:5], ctrl[2][15:13]};

endmodule
