// benilo logic testbench

`timescale 1ps/1fs

module benilo_tb;

  localparam real WordPs       = 13333.333;
  localparam real BudgetClocks = 3000.0;
  localparam real PhaseLimitUi = 0.08;

  // RX flag bits
  localparam int FlagDetect    = 0;
  localparam int FlagAcquire   = 1;
  localparam int FlagRange     = 2;
  localparam int FlagTune      = 4;
  localparam int FlagSideband  = 5;
  localparam int FlagLockLost  = 10;
  localparam int FlagClockLost = 11;

  // Sequencer states
  localparam logic [3:0] SeqDetect = 4'd2;
  localparam logic [3:0] SeqTune   = 4'd3;
  localparam logic [3:0] SeqEye    = 4'd4;
  localparam logic [3:0] SeqAlign  = 4'd6;
  localparam logic [3:0] SeqVerify = 4'd9;
  localparam logic [3:0] SeqData   = 4'd12;

  // Model, controllers and their wiring
  logic [16:0][15:0] tx_word, rx_word;
  logic [15:0][15:0] tx_data = '0, rx_data;
  logic [7:0]        seg_en, dac_code;
  logic [2:0]        phase_sel;
  logic [16:0][6:0]  deskew_code;
  logic [6:0]        spd_code;
  logic              term_en, clk_tx_word, clk_word, clk_fwd, spd_early, spd_late;
  logic              sb_req, sb_ack;
  logic [1:0]        sb_cmd;
  logic [4:0]        sb_lane;
  logic              rx_rst_n = 1'b0, tx_rst_n = 1'b0;
  logic              rx_we = 1'b0, tx_we = 1'b0;
  logic [3:0]        rx_addr = 4'd4, tx_addr = 4'd3;
  logic [15:0]       rx_wdata = '0, tx_wdata = '0, rx_rdata, tx_rdata;

  benilo_model u_model (
    .tx_word_i     (tx_word),
    .seg_en_i      (seg_en),
    .clk_tx_word_o (clk_tx_word),
    .dac_code_i    (dac_code),
    .phase_sel_i   (phase_sel),
    .deskew_code_i (deskew_code),
    .spd_code_i    (spd_code),
    .term_en_i     (term_en),
    .clk_word_o    (clk_word),
    .clk_fwd_o     (clk_fwd),
    .rx_word_o     (rx_word),
    .spd_early_o   (spd_early),
    .spd_late_o    (spd_late)
  );

  benilo_tx u_tx (
    .clk_tx_word_i (clk_tx_word),
    .rst_ni        (tx_rst_n),
    .seg_en_o      (seg_en),
    .tx_word_o     (tx_word),
    .tx_data_i     (tx_data),
    .sb_req_i      (sb_req),
    .sb_cmd_i      (sb_cmd),
    .sb_lane_i     (sb_lane),
    .sb_ack_o      (sb_ack),
    .reg_we_i      (tx_we),
    .reg_addr_i    (tx_addr),
    .reg_wdata_i   (tx_wdata),
    .reg_rdata_o   (tx_rdata)
  );

  benilo_rx u_rx (
    .clk_word_i    (clk_word),
    .rst_ni        (rx_rst_n),
    .clk_fwd_i     (clk_fwd),
    .dac_code_o    (dac_code),
    .phase_sel_o   (phase_sel),
    .deskew_code_o (deskew_code),
    .spd_code_o    (spd_code),
    .spd_early_i   (spd_early),
    .spd_late_i    (spd_late),
    .term_en_o     (term_en),
    .rx_word_i     (rx_word),
    .rx_data_o     (rx_data),
    .sb_req_o      (sb_req),
    .sb_cmd_o      (sb_cmd),
    .sb_lane_o     (sb_lane),
    .sb_ack_i      (sb_ack),
    .reg_we_i      (rx_we),
    .reg_addr_i    (rx_addr),
    .reg_wdata_i   (rx_wdata),
    .reg_rdata_o   (rx_rdata)
  );

  // Controller status
  function automatic logic [15:0] rx_flags();
    return u_rx.u_regs.flags_o;
  endfunction

  function automatic logic [3:0] rx_state();
    return u_rx.u_bringup_seq.state_o;
  endfunction

  function automatic bit rx_trained();
    return u_rx.u_bringup_seq.state_o == SeqData;
  endfunction

  function automatic int broken_lane();
    return int'(u_rx.u_bringup_seq.broken_lane_o);
  endfunction

  // Ring frequency against DAC code, as the model takes it from the parameter file
  model_pkg::curve ring_curve;

  function automatic real ring_free_hz(int code);
    return ring_curve.at(real'(code)) * u_model.ring_freq_scale;
  endfunction

  function automatic real ui_s();
    return 0.5 / u_model.fwd_freq_hz;
  endfunction

  // Sequencer trace with +debug
  always @(u_rx.u_bringup_seq.state_o) begin
    if ($test$plusargs("debug")) begin
      $display("  %0.3f us: state %0d, flags 0x%04h, dac %0d, broken %05h", $realtime / 1.0e6,
               rx_state(), rx_flags(), dac_code, u_rx.u_bringup_seq.broken_o);
    end
  end

  always @(posedge clk_word) begin
    if ($test$plusargs("debug") && rx_state() == SeqVerify && u_rx.check_error != 17'd0) begin
      $display("  %0.3f us: verify errors %05h", $realtime / 1.0e6, u_rx.check_error);
    end
  end

  // Case bookkeeping
  int    failures = 0;
  int    cases = 0;
  string why;
  real   released_ps;
  real   default_skew_s[17];
  real   default_jitter_s;

  function automatic void expect_that(bit condition, string message);
    if (!condition && why == "") why = message;
  endfunction

  function automatic void report(string name);
    cases++;
    if (why == "") begin
      $display("case %s: pass", name);
    end else begin
      failures++;
      $display("case %s: FAIL %s", name, why);
    end
  endfunction

  // Register writes, on the clock of each controller
  task automatic rx_write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk_word);
    rx_addr  = addr;
    rx_wdata = data;
    rx_we    = 1'b1;
    @(negedge clk_word);
    rx_we    = 1'b0;
    rx_addr  = 4'd4;
  endtask

  task automatic tx_write(input logic [3:0] addr, input logic [15:0] data);
    @(negedge clk_tx_word);
    tx_addr  = addr;
    tx_wdata = data;
    tx_we    = 1'b1;
    @(negedge clk_tx_word);
    tx_we    = 1'b0;
    tx_addr  = 4'd3;
  endtask

  // Put every model knob back to its default
  task automatic restore_model();
    u_model.fwd_freq_hz           = 600.0e6;
    u_model.fwd_on                = 1'b1;
    u_model.extra_latency_s       = 0.0;
    u_model.data_latency_bits     = 0;
    u_model.ring_hold             = 1'b0;
    u_model.ring_hold_hz          = 0.0;
    u_model.injection_off         = 1'b0;
    u_model.ring_freq_scale       = 1.0;
    u_model.spd_jitter_s          = default_jitter_s;
    u_model.spd_crossing_offset_s = 0.0;
    for (int lane = 0; lane < 17; lane++) begin
      u_model.lane_defect[lane]     = 0;
      u_model.lane_extra_bits[lane] = 0;
      u_model.lane_skew_s[lane]     = default_skew_s[lane];
    end
  endtask

  // Reset both controllers, the transmitter optionally held
  task automatic reset_both(input bit hold_tx);
    rx_rst_n = 1'b0;
    tx_rst_n = 1'b0;
    #200ns;
    tx_rst_n = !hold_tx;
    rx_rst_n = 1'b1;
    released_ps = $realtime;
  endtask

  function automatic real clocks_since_release();
    return ($realtime - released_ps) / WordPs;
  endfunction

  // Wait for training to end in data mode or in a flag, counting clocks of 75 MHz
  task automatic wait_trained(input real limit_clocks, output bit trained, output real clocks);
    real start_ps = $realtime;
    trained = 1'b0;
    while (($realtime - start_ps) / WordPs < limit_clocks) begin
      #5ns;
      if (rx_trained()) begin
        trained = 1'b1;
        break;
      end
    end
    clocks = ($realtime - start_ps) / WordPs;
  endtask

  task automatic run_clocks(input real count);
    #(count * WordPs);
  endtask

  // User data, one word index per TX word clock
  int unsigned       tx_index = 0;
  logic [15:0][15:0] sent[256];

  function automatic logic [15:0][15:0] pattern(int unsigned index);
    logic [15:0][15:0] value;
    for (int lane = 0; lane < 16; lane++) begin
      logic [31:0] hash;
      hash = index * 32'h9E37_79B1 ^ (lane + 1) * 32'h85EB_CA77;
      hash = hash ^ (hash >> 15);
      hash = hash * 32'h2C1B_3C6D;
      hash = hash ^ (hash >> 12);
      value[lane] = hash[15:0];
    end
    return value;
  endfunction

  always @(posedge clk_tx_word) begin
    #100ps;
    tx_index++;
    tx_data = pattern(tx_index);
    sent[tx_index % 256] = tx_data;
  end

  // Compare received words with sent ones, all 16 lanes from the same TX word
  bit          checking = 1'b0;
  bit          synced = 1'b0;
  int unsigned expected = 0;
  int          data_words = 0;
  int          data_bad = 0;

  always @(posedge clk_word) begin
    #100ps;
    if (!checking) begin
      synced = 1'b0;
    end else begin
      data_words++;
      if (synced && sent[expected % 256] == rx_data) begin
        expected++;
      end else begin
        synced = 1'b0;
        for (int k = 0; k < 256; k++) begin
          if (!synced && sent[k] == rx_data) begin
            synced   = 1'b1;
            expected = tx_index - ((tx_index - k) % 256) + 1;
          end
        end
        if (!synced) data_bad++;
      end
    end
  end

  task automatic check_data(input int words, output int bad);
    data_words = 0;
    data_bad   = 0;
    checking   = 1'b1;
    wait (data_words >= words);
    checking   = 1'b0;
    bad        = data_bad;
  endtask

  // Largest sampling error over the lanes in use, in UI, taken at every word
  real phase_error = 0.0;

  always @(posedge clk_word) begin
    real worst;
    worst = 0.0;
    for (int lane = 0; lane < 17; lane++) begin
      real error_ui;
      if (lane == broken_lane()) continue;
      error_ui = u_model.sampling_error_s(lane) / ui_s();
      if (error_ui < 0.0) error_ui = -error_ui;
      if (error_ui > worst) worst = error_ui;
    end
    phase_error = worst;
  end

  function automatic real phase_error_ui();
    return phase_error;
  endfunction

  // Per-lane codes and sampling errors
  function automatic void show_lanes();
    for (int phase = 0; phase < 8; phase++) begin
      $display("  phase %0d: pass %017b", phase, u_rx.u_eye_search.phase_pass_q[phase]);
    end
    for (int lane = 0; lane < 17; lane++) begin
      $display("  lane %0d: deskew %0d, edges %0d to %0d, sampling error %0.3f UI", lane,
               deskew_code[lane], u_rx.u_eye_search.fine_left_q[lane],
               u_rx.u_eye_search.fine_right_q[lane], u_model.sampling_error_s(lane) / ui_s());
    end
  endfunction

  // Train from reset and check the result
  task automatic train_and_check(input string label, input int expect_broken, input int words);
    bit  trained;
    real clocks;
    int  bad;
    real error_ui;
    reset_both(1'b0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, $sformatf("%s: not trained within %0.0f clocks (state %0d, flags 0x%04h)",
                                   label, BudgetClocks, rx_state(), rx_flags()));
    if (!trained) return;
    expect_that(broken_lane() == expect_broken, $sformatf("%s: broken lane %0d, expected %0d",
                                                          label, broken_lane(), expect_broken));
    expect_that(rx_flags() == 16'd0, $sformatf("%s: flags 0x%04h", label, rx_flags()));
    error_ui = phase_error_ui();
    expect_that(error_ui <= PhaseLimitUi,
                $sformatf("%s: sampling phase %0.3f UI", label, error_ui));
    check_data(words, bad);
    expect_that(bad == 0, $sformatf("%s: %0d of %0d words wrong", label, bad, words));
    $display("  %s: trained in %0.0f clocks, phase error %0.3f UI, dac %0d, phase %0d, spd %0d",
             label, clocks, error_ui, dac_code, phase_sel, spd_code);
    if ($test$plusargs("lanes")) show_lanes();
  endtask

  // Cases

  // Knobs of the cases that train and check data, one variant per training
  function automatic int variants(string name);
    case (name)
      "latency_low", "latency_mid": return 6;
      "latency_high":               return 5;
      "word_latency":               return 3;
      default:                      return 1;
    endcase
  endfunction

  function automatic void set_variant(input string name, input int variant, output string label,
                                      output int expect_broken);
    int first_step = 0;
    int latencies[3] = '{31, 32, 37};
    label = name;
    expect_broken = 16;
    case (name)
      "open_lane": begin
        u_model.lane_defect[5] = 1;
        label = "open lane 5";
        expect_broken = 5;
      end
      "stuck_lane": begin
        u_model.lane_defect[12] = 2;
        label = "stuck lane 12";
        expect_broken = 12;
      end
      // Put f(255) 14 MHz inside the upper edge of the lock range, as at ss, 1.71 V, -40 C
      "band_cut": begin
        u_model.ring_freq_scale = (600.0e6 + model_pkg::route_value(term_en, "lock_above")
                                   - 14.0e6) / ring_curve.at(255.0);
        label = $sformatf("band cut at 255, f(255) %0.1f MHz", ring_free_hz(255) / 1.0e6);
      end
      "latency_low", "latency_mid", "latency_high": begin
        first_step = (name == "latency_low") ? 0 : (name == "latency_mid") ? 6 : 12;
        u_model.extra_latency_s = (first_step + variant) * 50.0e-12;
        label = $sformatf("clock-path latency +%0d ps", (first_step + variant) * 50);
      end
      "word_latency": begin
        u_model.data_latency_bits = latencies[variant];
        u_model.lane_extra_bits[4] = 1;
        u_model.lane_extra_bits[12] = 2;
        u_model.lane_extra_bits[10] = 16;
        label = $sformatf("data latency %0d bits, lanes 4 and 12 later by 1 and 2 bits, %s",
                          latencies[variant], "lane 10 by a word");
      end
      default: ;
    endcase
  endfunction

  task automatic case_train_variants(input string name);
    string label;
    int    expect_broken;
    for (int variant = 0; variant < variants(name); variant++) begin
      restore_model();
      set_variant(name, variant, label, expect_broken);
      train_and_check(label, expect_broken, 200);
      if (name == "band_cut") begin
        expect_that(!rx_flags()[FlagRange], "out-of-range flag");
        expect_that(u_rx.u_ring_tune.band_high_o == 8'd255,
                    $sformatf("band not cut at 255 (high edge %0d)", u_rx.u_ring_tune.band_high_o));
        $display("  band %0d to %0d", u_rx.u_ring_tune.band_low_o, u_rx.u_ring_tune.band_high_o);
      end
    end
  endtask

  // End in a tuning flag, never in data mode
  task automatic expect_tuning_flag(input string label, output bit flagged);
    bit  trained;
    real clocks;
    reset_both(1'b0);
    wait_trained(6000.0, trained, clocks);
    flagged = rx_flags()[FlagAcquire] || rx_flags()[FlagRange] || rx_flags()[FlagTune];
    expect_that(!trained, $sformatf("%s: trained", label));
    expect_that(flagged, $sformatf("%s: no tuning flag (flags 0x%04h, state %0d)", label,
                                   rx_flags(), rx_state()));
  endtask

  task automatic case_tuning_flag(input string name);
    bit flagged;
    u_model.fwd_freq_hz = (name == "fwd_fast") ? 1.2 * ring_free_hz(255) : 0.8 * ring_free_hz(0);
    expect_tuning_flag($sformatf("forwarded clock at %0.1f MHz", u_model.fwd_freq_hz / 1.0e6),
                       flagged);
    if (name == "out_of_range") $display("out_of_range_flag = %0d", flagged);
  endtask

  // Clock detect must flag and never let training go on
  task automatic case_clock_absent();
    bit  trained;
    real clocks;
    u_model.fwd_on = 1'b0;
    reset_both(1'b0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(!trained, "trained with no forwarded clock");
    expect_that(rx_flags()[FlagDetect], $sformatf("no clock-detect flag (flags 0x%04h)",
                                                  rx_flags()));
    expect_that(rx_state() == SeqDetect, $sformatf("left clock detect (state %0d)", rx_state()));
  endtask

  task automatic case_clock_stop();
    bit  trained;
    real clocks;
    reset_both(1'b0);
    while (rx_state() != SeqDetect) #5ns;
    repeat (32) @(posedge clk_word);
    u_model.fwd_on = 1'b0;
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(!trained, "trained after the forwarded clock stopped");
    expect_that(rx_flags()[FlagDetect], $sformatf("no clock-detect flag (flags 0x%04h)",
                                                  rx_flags()));
  endtask

  // A ring held away from the injection must never count as locked
  task automatic case_ring_hold(input real hold_hz, input real spd_jitter_s = -1.0);
    bit  trained;
    bit  declared = 1'b0;
    real start_ps;
    u_model.ring_hold    = 1'b1;
    u_model.ring_hold_hz = hold_hz;
    if (spd_jitter_s >= 0.0) u_model.spd_jitter_s = spd_jitter_s;
    reset_both(1'b0);
    start_ps = $realtime;
    while (($realtime - start_ps) / WordPs < 4000.0 && !rx_flags()[FlagAcquire]) begin
      @(posedge clk_word);
      if (u_rx.u_ring_tune.locked_o || (rx_state() > SeqTune && rx_state() <= SeqData)) begin
        declared = 1'b1;
      end
    end
    trained = rx_trained();
    expect_that(!declared, $sformatf("ring held at %0.0f MHz declared locked", hold_hz / 1.0e6));
    expect_that(!trained, "trained with the ring held");
    expect_that(rx_flags()[FlagAcquire], $sformatf("no acquisition flag (flags 0x%04h)",
                                                   rx_flags()));
  endtask

  // Clock detect must pass whatever the ring runs at
  task automatic case_detect_free(input real ring_hz);
    real start_ps;
    u_model.ring_hold    = 1'b1;
    u_model.ring_hold_hz = ring_hz;
    reset_both(1'b0);
    start_ps = $realtime;
    while (($realtime - start_ps) / WordPs < 1500.0 && rx_state() <= SeqDetect) #5ns;
    expect_that(rx_state() == SeqTune || rx_state() > SeqTune,
                $sformatf("clock detect did not pass with the ring at %0.0f MHz (state %0d)",
                          ring_hz / 1.0e6, rx_state()));
    expect_that(!rx_flags()[FlagDetect],
                $sformatf("clock-detect flag with the ring at %0.0f MHz", ring_hz / 1.0e6));
  endtask

  // Injection set so that the code below the band is just outside the lock range
  task automatic case_band_edge();
    real lock_below = model_pkg::route_value(term_en, "lock_below");
    real lock_above = model_pkg::route_value(term_en, "lock_above");
    int  outside = 0, low = 0, high = 255;
    bit  trained;
    real clocks;
    for (int code = 0; code < 256; code++) begin
      if (ring_free_hz(code) < 600.0e6 - lock_below) outside = code;
    end
    u_model.fwd_freq_hz = ring_free_hz(outside) + lock_below + 0.3e6;
    for (int code = 255; code >= 0; code--) begin
      if (ring_free_hz(code) > u_model.fwd_freq_hz - lock_below) low = code;
    end
    for (int code = 0; code < 256; code++) begin
      if (ring_free_hz(code) < u_model.fwd_freq_hz + lock_above) high = code;
    end
    reset_both(1'b0);
    while (clocks_since_release() < BudgetClocks && rx_state() <= SeqTune) #5ns;
    expect_that(rx_state() == SeqEye, $sformatf("tuning did not finish (state %0d, flags 0x%04h)",
                                                rx_state(), rx_flags()));
    $display("  band %0d to %0d found, %0d to %0d true, dac %0d", u_rx.u_ring_tune.band_low_o,
             u_rx.u_ring_tune.band_high_o, low, high, dac_code);
    expect_that(2 * int'(dac_code) - (low + high) <= 2 && (low + high) - 2 * int'(dac_code) <= 2,
                $sformatf("dac %0d against true midpoint %0.1f", dac_code, (low + high) / 2.0));
    expect_that(u_model.locked() == 1, "ring not locked at the midpoint");
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, $sformatf("not trained (flags 0x%04h)", rx_flags()));
  endtask

  // Move the tap crossing later, without jitter, until a sampler flips, with tracking held
  task automatic find_spd_edge(output real edge_s);
    logic early0, late0;
    edge_s = 0.0;
    rx_write(4'd0, 16'h000A);
    u_model.spd_jitter_s = 0.0;
    #20ns;
    early0 = spd_early;
    late0  = spd_late;
    for (int step = 1; step <= 200 && edge_s == 0.0; step++) begin
      u_model.spd_crossing_offset_s = step * 0.5e-12;
      #8ns;
      if (spd_early != early0 || spd_late != late0) edge_s = step * 0.5e-12;
    end
    expect_that(edge_s > 0.0, "no SPD edge within 100 ps");
  endtask

  // 10000 words of data mode with tracking on: the DAC must hold its code, with no lost-lock or
  // clock-lost flag and no wrong word; worst is the largest sampling phase seen
  task automatic hold_in_data_mode(input string label, output real worst);
    logic [7:0] held_code;
    int         bad, total_bad = 0;
    bit         moved = 1'b0;
    held_code = dac_code;
    worst = 0.0;
    for (int block = 0; block < 50; block++) begin
      check_data(200, bad);
      total_bad += bad;
      if (dac_code != held_code) moved = 1'b1;
      if (phase_error_ui() > worst) worst = phase_error_ui();
    end
    $display("  %s: dac %0d held over 10000 words in data mode, spd_code %0d", label, held_code,
             spd_code);
    expect_that(!moved, $sformatf("%s: dac code moved from %0d to %0d", label, held_code,
                                  dac_code));
    expect_that(!rx_flags()[FlagLockLost] && !rx_flags()[FlagClockLost] && rx_trained(),
                $sformatf("%s: left data mode (flags 0x%04h)", label, rx_flags()));
    expect_that(total_bad == 0, $sformatf("%s: %0d of 10000 words wrong", label, total_bad));
  endtask

  // SPD near one edge of its dead band with 6 ps rms, tracking in data mode
  task automatic case_spd_track();
    bit          trained;
    real         clocks;
    real         edge_s;
    real         worst;
    reset_both(1'b0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, "not trained");
    if (!trained) return;

    // Put the crossing 1 ps inside the band, with 6 ps rms, and track
    find_spd_edge(edge_s);
    u_model.spd_crossing_offset_s = edge_s - 1.0e-12;
    u_model.spd_jitter_s = 6.0e-12;
    $display("  crossing moved %0.1f ps, 1 ps inside the dead band", (edge_s - 1.0e-12) * 1e12);
    rx_write(4'd1, 16'd0);
    rx_write(4'd0, 16'h0002);
    hold_in_data_mode("crossing 1 ps inside the band", worst);
    expect_that(worst <= PhaseLimitUi, $sformatf("sampling phase %0.3f UI in data mode", worst));
  endtask

  // Crossing 8 ps outside the dead band in data mode: the loop must step it back inside
  task automatic case_spd_step();
    bit         trained;
    real        clocks;
    real        edge_s;
    logic [7:0] held_code;
    int         early_ones = 0, late_ones = 0;
    reset_both(1'b0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, "not trained");
    if (!trained) return;

    find_spd_edge(edge_s);
    u_model.spd_crossing_offset_s = edge_s + 8.0e-12;
    u_model.spd_jitter_s = 6.0e-12;
    held_code = dac_code;
    rx_write(4'd0, 16'h0002);
    repeat (2000) @(posedge clk_word);

    // Count both samplers over 64 words, which must no longer agree on one side
    repeat (64) begin
      @(posedge clk_word);
      early_ones += int'(spd_early);
      late_ones  += int'(spd_late);
    end
    $display("  dac %0d to %0d, early %0d and late %0d of 64 high", held_code, dac_code,
             early_ones, late_ones);
    expect_that(dac_code != held_code, "dac code never stepped");
    expect_that(!(early_ones >= 56 && late_ones >= 56) && !(early_ones <= 8 && late_ones <= 8),
                $sformatf("samplers still agree (early %0d, late %0d of 64 high)", early_ones,
                          late_ones));
    expect_that(!rx_flags()[FlagLockLost] && !rx_flags()[FlagClockLost] && rx_trained(),
                $sformatf("left data mode (flags 0x%04h)", rx_flags()));
    expect_that(phase_error_ui() <= PhaseLimitUi,
                $sformatf("sampling phase %0.3f UI after tracking", phase_error_ui()));
  endtask

  // Data mode on the nominal model, with the tap's crossing where the SPD reference put it
  task automatic case_spd_hold();
    bit  trained;
    real clocks;
    real worst;
    reset_both(1'b0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, "not trained");
    if (!trained) return;
    hold_in_data_mode("nominal", worst);
  endtask

  // The first crossing that the SPD reference meets moved to about code 3: the reference must
  // pass it for the next crossing, whose middle sits at least 8 codes inside the range, and
  // tracking must then hold the DAC on that crossing's opposite polarity
  task automatic case_spd_margin();
    bit                trained;
    real               clocks;
    real               worst;
    logic [6:0]        first_code;
    model_pkg::curve   spd_delay;
    spd_delay = new(model_pkg::values("deskew_codes"), model_pkg::values("spd_deskew_delay"));
    reset_both(1'b0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, "not trained on the nominal model");
    if (!trained) return;
    first_code = spd_code;
    expect_that(first_code > 7'd12,
                $sformatf("nominal spd_code %0d leaves no room to move its crossing", first_code));
    if (first_code <= 7'd12) return;
    u_model.spd_crossing_offset_s = spd_delay.at(3.0) - spd_delay.at(real'(first_code));
    $display("  nominal spd_code %0d; crossing moved %0.1f ps, to about code 3", first_code,
             u_model.spd_crossing_offset_s * 1e12);
    reset_both(1'b0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, $sformatf("not trained with the crossing near code 3 (flags 0x%04h)",
                                   rx_flags()));
    if (!trained) return;
    expect_that(spd_code >= 7'd8 && spd_code <= 7'd119,
                $sformatf("spd_code %0d within 8 codes of the range's end", spd_code));
    expect_that(spd_code > 7'd12, $sformatf("spd_code %0d on the crossing near code 3", spd_code));
    hold_in_data_mode("crossing near code 3", worst);
  endtask

  // Forwarded clock gap of 1 us in data mode
  task automatic case_clock_gap();
    bit  trained;
    real clocks;
    int  bad;
    reset_both(1'b0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, "not trained before the gap");
    if (!trained) return;
    check_data(50, bad);
    u_model.fwd_on = 1'b0;
    #1us;
    u_model.fwd_on = 1'b1;
    expect_that(rx_flags()[FlagLockLost] || rx_flags()[FlagClockLost],
                $sformatf("no watchdog flag after the gap (flags 0x%04h)", rx_flags()));
    while (rx_trained() && ($realtime - released_ps) < 1.0e9) #5ns;
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, $sformatf("not trained again (state %0d)", rx_state()));
    if (!trained) return;
    check_data(200, bad);
    expect_that(bad == 0, $sformatf("%0d words wrong after the retrain", bad));
    expect_that(phase_error_ui() <= PhaseLimitUi,
                $sformatf("sampling phase %0.3f UI after the retrain", phase_error_ui()));
  endtask

  // Restart while benilo_tx sends framing words
  task automatic case_restart_frame();
    bit  trained;
    real clocks;
    int  bad;
    reset_both(1'b0);
    while (clocks_since_release() < BudgetClocks && rx_state() != SeqAlign) #5ns;
    expect_that(rx_state() == SeqAlign, "never reached bit slip");
    expect_that(u_tx.pattern_q == benilo_pkg::CmdFrame, "benilo_tx not sending framing words");
    rx_write(4'd0, 16'h0003);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, $sformatf("not trained after the restart (flags 0x%04h)", rx_flags()));
    if (!trained) return;
    check_data(200, bad);
    expect_that(bad == 0, $sformatf("%0d words wrong", bad));
  endtask

  // Long route to short route, followed by a full training
  task automatic case_mode_change();
    bit  trained;
    real clocks;
    int  bad;
    reset_both(1'b0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, "not trained on the long route");
    if (!trained) return;
    tx_write(4'd0, 16'h0003);
    rx_write(4'd0, 16'h0000);
    #100ns;
    expect_that(!rx_trained(), "mode change did not restart training");
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, $sformatf("not trained on the short route (flags 0x%04h)", rx_flags()));
    if (!trained) return;
    expect_that(term_en == 1'b0 && seg_en == 8'h03, "route mode not applied");
    if ($test$plusargs("lanes")) show_lanes();
    check_data(200, bad);
    expect_that(bad == 0, $sformatf("%0d words wrong on the short route", bad));

    // The 0.08 UI row is for the long route. On the short route the reference sits well below
    // mid-swing, so the error-free window is off the centre of the 120 mV eye by construction.
    $display("  short route: sampling phase %0.3f UI against the 120 mV eye centre, not judged",
             phase_error_ui());
  endtask

  // Sideband request while benilo_tx is held in reset
  task automatic case_sideband_reset();
    bit  trained;
    real clocks;
    int  bad;
    reset_both(1'b1);
    wait_trained(1000.0, trained, clocks);
    expect_that(!trained, "trained with benilo_tx in reset");
    expect_that(rx_flags()[FlagSideband], $sformatf("no sideband flag (flags 0x%04h)",
                                                    rx_flags()));
    tx_rst_n = 1'b1;
    #200ns;
    rx_write(4'd3, 16'hFFFF);
    rx_write(4'd0, 16'h0003);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, "not trained after benilo_tx left reset");
    if (!trained) return;
    check_data(100, bad);
    expect_that(bad == 0, $sformatf("%0d words wrong", bad));
  endtask

  // The model bench's run: lane 3 open
  int  trace_file = 0;
  bit  tracing = 1'b0;
  longint trace_word = 0;

  always @(posedge clk_word) begin
    if (tracing) begin
      $fdisplay(trace_file, "%0d %0d %0d %0d", trace_word, dac_code, phase_sel, deskew_code[8]);
      trace_word++;
    end
  end

  task automatic case_train();
    string trace_name;
    string route_name = "long";
    bit    trained;
    real   clocks;
    int    bad;
    if ($value$plusargs("trace=%s", trace_name)) begin
      trace_file = $fopen(trace_name, "w");
      if (trace_file == 0) $fatal(1, "benilo_tb: cannot write %s", trace_name);
    end
    if ($value$plusargs("route=%s", route_name) && route_name != "long" && route_name != "short")
      $fatal(1, "benilo_tb: route %s is neither long nor short", route_name);
    u_model.lane_defect[3] = 1;
    reset_both(1'b0);

    // Select the short route once both resets are through their synchronisers; the mode change
    // restarts the training
    if (route_name == "short") begin
      repeat (4) @(posedge clk_tx_word);
      repeat (4) @(posedge clk_word);
      tx_write(4'd0, 16'h0003);
      rx_write(4'd0, 16'h0000);
    end
    tracing = (trace_file != 0);
    wait_trained(BudgetClocks, trained, clocks);
    expect_that(trained, $sformatf("not trained within %0.0f clocks (flags 0x%04h)", BudgetClocks,
                                   rx_flags()));
    expect_that(broken_lane() == 3, $sformatf("broken lane %0d, expected 3", broken_lane()));
    if (trained) begin
      check_data(100, bad);
      expect_that(bad == 0, $sformatf("%0d words wrong", bad));
    end
    tracing = 1'b0;
    if (trace_file != 0) $fclose(trace_file);
    if (trained && route_name == "short")
      expect_that(term_en == 1'b0 && seg_en == 8'h03, "route mode not applied");

    // The 0.08 UI row holds the long route; the short route's reference sits below mid-swing
    if (route_name == "long")
      expect_that(phase_error_ui() <= PhaseLimitUi,
                  $sformatf("sampling phase %0.3f UI", phase_error_ui()));

    // Leave both figures out of an untrained run, so that no row takes them as met
    if (trained) begin
      $display("phase_error_ui = %0.4f", phase_error_ui());
      $display("repair_word_clocks = %0.0f", clocks);
    end
    $display("dac_code = %0d", dac_code);
    $display("phase_sel = %0d", phase_sel);
    $display("spd_code = %0d", spd_code);
    $display("deskew_code_8 = %0d", deskew_code[8]);
    $display("broken_lane = %0d", broken_lane());
    $display("sampling_error_8_ui = %0.4f", u_model.sampling_error_s(8) / ui_s());
    if ($test$plusargs("lanes")) show_lanes();
  endtask

  // Run one case by name
  task automatic run_case(input string name);
    why = "";
    restore_model();
    $display("benilo_tb: case %s at %0.1f us", name, $realtime / 1.0e6);
    case (name)
      "nominal", "open_lane", "stuck_lane", "band_cut", "latency_low", "latency_mid",
      "latency_high", "word_latency":         case_train_variants(name);
      "fwd_slow", "fwd_fast", "out_of_range": case_tuning_flag(name);
      "clock_absent":                         case_clock_absent();
      "clock_stop":                           case_clock_stop();
      "ring_hold_505", "ring_hold_738":       case_ring_hold(name.substr(10, 12).atoreal() * 1.0e6);
      // The samplers of a beating SPD disagree in many words when their instants wander by
      // far more than the dead band; the lock test must still go by the count alone
      "ring_hold_spd_split":                  case_ring_hold(738.0e6, 300.0e-12);
      "detect_540", "detect_606", "detect_660",
      "detect_194":                           case_detect_free(name.substr(7, 9).atoreal() * 1.0e6);
      "band_edge":                            case_band_edge();
      "spd_track":                            case_spd_track();
      "spd_step":                             case_spd_step();
      "spd_hold":                             case_spd_hold();
      "spd_margin":                           case_spd_margin();
      "clock_gap":                            case_clock_gap();
      "restart_frame":                        case_restart_frame();
      "mode_change":                          case_mode_change();
      "sideband_reset":                       case_sideband_reset();
      "train":                                case_train();
      default:                                why = "unknown case";
    endcase
    report(name);
  endtask

  string all_cases[] = '{"nominal", "open_lane", "stuck_lane", "fwd_slow", "fwd_fast",
                         "clock_absent", "clock_stop", "ring_hold_505", "ring_hold_738",
                         "detect_540", "detect_606", "detect_660", "detect_194", "latency_low",
                         "latency_mid", "latency_high", "word_latency", "band_edge", "spd_track",
                         "spd_step", "clock_gap", "restart_frame", "mode_change", "band_cut",
                         "sideband_reset", "train", "out_of_range", "ring_hold_spd_split",
                         "spd_hold", "spd_margin"};

  initial begin
    string name;
    string selected[];
    ring_curve = new(model_pkg::values("ring_codes"), model_pkg::values("ring_freq"));
    #1ps;
    default_jitter_s = u_model.spd_jitter_s;
    for (int lane = 0; lane < 17; lane++) default_skew_s[lane] = u_model.lane_skew_s[lane];

    if (!$value$plusargs("case=%s", name)) $fatal(1, "benilo_tb: no +case=NAME given");
    if (name == "list") begin
      foreach (all_cases[i]) $display("%s", all_cases[i]);
      $finish;
    end
    if (name == "all") begin
      selected = all_cases;
    end else begin
      selected = new[1];
      selected[0] = name;
    end
    foreach (selected[i]) run_case(selected[i]);
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
