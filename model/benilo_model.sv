// benilo analog model top

`timescale 1ps/1fs

// Delays here are computed at run time and may be zero
/* verilator lint_off ZERODLY */

module benilo_model (
  input  logic [16:0][15:0] tx_word_i,
  input  logic [7:0]        seg_en_i,
  output logic              clk_tx_word_o,
  input  logic [7:0]        dac_code_i,
  input  logic [2:0]        phase_sel_i,
  input  logic [16:0][6:0]  deskew_code_i,
  input  logic [6:0]        spd_code_i,
  input  logic              term_en_i,
  output logic              clk_word_o,
  output logic              clk_fwd_o,
  output logic [16:0][15:0] rx_word_o,
  output logic              spd_early_o,
  output logic              spd_late_o
);

  import model_pkg::*;

  localparam int Lanes = 17;
  localparam int SkewedLanes = 8;

  typedef real lane_real_t[Lanes];

  // Spread the route delays uniformly over +/-80 ps from a fixed seed, with none on lane 8
  function automatic lane_real_t default_lane_skews();
    lane_real_t  skew_s;
    int unsigned state = 32'h0b3e_11a0;
    foreach (skew_s[lane]) skew_s[lane] = (2.0 * uniform(state) - 1.0) * 80.0e-12;
    skew_s[SkewedLanes] = 0.0;
    return skew_s;
  endfunction

  // Bench knobs
  real        fwd_freq_hz = 600.0e6;
  bit         fwd_on = 1'b1;
  int         lane_defect[Lanes];
  lane_real_t lane_skew_s = default_lane_skews();
  real        extra_latency_s = 0.0;
  int         data_latency_bits = 0;
  int         lane_extra_bits[Lanes];
  bit         ring_hold = 1'b0;
  real        ring_hold_hz = 0.0;
  bit         injection_off = 1'b0;
  real        ring_freq_scale = 1.0;
  real        spd_jitter_s = -1.0;
  real        spd_crossing_offset_s = 0.0;

  logic       clk_tx = 1'b1;
  real        tx_rise_s = 0.0;
  real        f_free_hz;
  ring_record ring;
  logic       tap0;
  logic       ring_locked;
  real        ring_mean_hz;
  lane_clock  lane_clk;
  real        spd_deskew_s;
  logic [2:0] spd_tap;
  logic [Lanes-1:0] pad;
  real        reference;
  real        slicer_decision_s;
  real        even_edge_s[Lanes];
  logic [1:0] word_divider_q = 2'd0;
  string      eye_route = "";
  real        eye_ui = 0.0;
  real        eye_centre_cache_s = 0.0;

  // Take jitter_rms for the SPD unless the bench has set its own. A negative value marks it
  // unset, so either order of setting at time 0 works.
  initial begin
    take_route();
    spd_tap = 3'(int'(value("spd_tap")));
    if (spd_jitter_s < 0.0) spd_jitter_s = value("jitter_rms");
  end

  // Slicer reference and decision instant of the route that the mode uses
  function automatic void take_route();
    reference = route_value(term_en_i, "ref");
    slicer_decision_s = route_value(term_en_i, "slicer_decision");
  endfunction

  always @(term_en_i) take_route();

  // Generate the TX clock with rising edge k at k periods from k = 1, and the word clock
  initial begin
    real    edge_at_s;
    longint half_periods;
    edge_at_s = 0.0;
    half_periods = 0;
    clk_tx_word_o = 1'b0;
    forever begin
      edge_at_s += 0.5 / fwd_freq_hz;
      #(until_ps(edge_at_s));
      half_periods++;
      clk_tx = !clk_tx;
      if (clk_tx) tx_rise_s = edge_at_s;
      if (half_periods % 16 == 0) clk_tx_word_o = 1'b1;
      if (half_periods % 16 == 8) clk_tx_word_o = 1'b0;
    end
  end

  // Lanes
  for (genvar lane = 0; lane < Lanes; lane++) begin : g_lane
    logic       d_even;
    logic       d_odd;
    logic       serial;
    logic       lower;
    logic       upper;
    channel     link_long;
    channel     link_short;
    channel     link;
    real        deskew_s;
    int         extra_bits;

    assign extra_bits = data_latency_bits + lane_extra_bits[lane];

    serialiser u_serialiser (
      .clk_tx_i     (clk_tx),
      .clk_tx_word_i(clk_tx_word_o),
      .word_i       (tx_word_i[lane]),
      .extra_bits_i (extra_bits),
      .d_even_o     (d_even),
      .d_odd_o      (d_odd)
    );

    tx_mux u_tx_mux (
      .d_even_i(d_even),
      .d_odd_i (d_odd),
      .clk_i   (clk_tx),
      .out_o   (serial)
    );

    tx_driver u_tx_driver (
      .in_i    (serial),
      .en_i    (seg_en_i),
      .defect_i(lane_defect[lane]),
      .pad_o   (pad[lane])
    );

    if (lane > 0) begin : g_lower
      assign lower = pad[lane-1];
    end else begin : g_no_lower
      assign lower = 1'b0;
    end

    if (lane < Lanes - 1) begin : g_upper
      assign upper = pad[lane+1];
    end else begin : g_no_upper
      assign upper = 1'b0;
    end

    route #(.Name("long")) u_route_long (
      .victim_i(pad[lane]),
      .lower_i (lower),
      .upper_i (upper),
      .skew_s_i(lane_skew_s[lane]),
      .link_o  (link_long)
    );

    route #(.Name("short")) u_route_short (
      .victim_i(pad[lane]),
      .lower_i (lower),
      .upper_i (upper),
      .skew_s_i(lane_skew_s[lane]),
      .link_o  (link_short)
    );

    rx_pad u_rx_pad (
      .term_en_i(term_en_i),
      .long_i   (link_long),
      .short_i  (link_short),
      .link_o   (link)
    );

    deskew u_deskew (
      .code_i   (deskew_code_i[lane]),
      .delay_s_o(deskew_s)
    );

    slicer #(.Seed(32'h1000 + lane)) u_slicer (
      .clk_word_i   (clk_word_o),
      .clk_i        (lane_clk),
      .deskew_s_i   (deskew_s),
      .link_i       (link),
      .ref_i        (reference),
      .decision_s_i (slicer_decision_s),
      .word_o       (rx_word_o[lane]),
      .even_edge_s_o(even_edge_s[lane])
    );
  end

  // Clock path
  clk_rx u_clk_rx (
    .clk_tx_i         (clk_tx),
    .fwd_on_i         (fwd_on),
    .extra_latency_s_i(extra_latency_s),
    .term_en_i        (term_en_i),
    .clk_o            (clk_fwd_o)
  );

  ring_dac u_ring_dac (
    .code_i  (dac_code_i),
    .scale_i (ring_freq_scale),
    .f_free_o(f_free_hz)
  );

  ilo_ring u_ilo_ring (
    .f_free_i       (f_free_hz),
    .inj_i          (clk_fwd_o),
    .injection_off_i(injection_off),
    .hold_i         (ring_hold),
    .hold_hz_i      (ring_hold_hz),
    .term_en_i      (term_en_i),
    .ring_o         (ring),
    .tap0_o         (tap0),
    .locked_o       (ring_locked),
    .freq_o         (ring_mean_hz)
  );

  phase_mux u_phase_mux (
    .ring_i   (ring),
    .sel_i    (phase_sel_i),
    .term_en_i(term_en_i),
    .clk_o    (lane_clk)
  );

  deskew #(.Spd(1'b1)) u_spd_deskew (
    .code_i   (spd_code_i),
    .delay_s_o(spd_deskew_s)
  );

  spd u_spd (
    .clk_i              (clk_fwd_o),
    .deskew_s_i         (spd_deskew_s),
    .ring_i             (ring),
    .tap_i              (spd_tap),
    .jitter_s_i         (spd_jitter_s),
    .crossing_offset_s_i(spd_crossing_offset_s),
    .early_o            (spd_early_o),
    .late_o             (spd_late_o)
  );

  // Divide ring tap 0 by eight
  initial clk_word_o = 1'b0;

  always_ff @(posedge tap0) begin
    word_divider_q <= word_divider_q + 2'd1;
    if (word_divider_q == 2'd3) clk_word_o <= !clk_word_o;
  end

  // Bench functions

  function automatic real eye_centre_s();
    string route = route_of(term_en_i);
    real   ui = 0.5 / fwd_freq_hz;
    if (route != eye_route || ui != eye_ui) begin
      eye_centre_cache_s = model_pkg::eye_centre(route, ui);
      eye_route = route;
      eye_ui = ui;
    end
    return eye_centre_cache_s;
  endfunction

  // Launch references lie on whole UIs from the latest TX clock rising edge
  function automatic real sampling_error_s(int lane);
    real ui = 0.5 / fwd_freq_hz;
    real instant_s = even_edge_s[lane] + slicer_decision_s;
    real centre_s = tx_rise_s + lane_skew_s[lane] + eye_centre_s();
    return wrap(instant_s - centre_s + 0.5 * ui, ui) - 0.5 * ui;
  endfunction

  function automatic int locked();
    return int'(ring_locked);
  endfunction

  function automatic real ring_freq_hz();
    return ring_mean_hz;
  endfunction

endmodule
