// Eye search over phase and deskew

module eye_search (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             start_i,
  input  logic [16:0]      error_i,
  output logic [2:0]       phase_sel_o,
  output logic [16:0][6:0] deskew_code_o,
  output logic             done_o,
  output logic [16:0]      broken_o
);

  // Five words pass before a new code reaches the checker results (four through the lanes and
  // one through the per-lane step copy below), the other seven are checked
  localparam logic [3:0] SettleWords = 4'd5;
  localparam logic [3:0] DwellWords  = 4'd12;

  typedef enum logic [3:0] {
    StIdle,
    StPhase,
    StSettle,
    StCoarse,
    StFineLeft,
    StFineRight,
    StWidth,
    StRefWidth,
    StCentre,
    StApply
  } state_e;

  state_e             state_q;
  logic [3:0]         dwell_q;
  logic [16:0]        fail_q;
  logic [16:0]        pass;
  logic               last_word;
  logic [4:0]         step_q;
  logic [7:0][16:0]   phase_pass_q;

  // Per-lane edges of the coarse sweep, in steps of four codes
  logic [16:0]        start_pass_q, prev_pass_q, any_pass_q, any_fail_q;
  logic [16:0]        left_valid_q, right_valid_q, first_fail_valid_q;
  logic [16:0][4:0]   left_step_q, right_step_q, first_fail_step_q;
  logic [16:0]        left_found_q, right_stop_q;
  logic [16:0][6:0]   fine_left_q, fine_right_q;

  // Second coarse sweep, two codes on, for lanes that never failed in the first
  logic               second_q;
  logic [16:0]        rescan_q, offset_q;
  logic [16:0]        any_pass_next, any_fail_next;
  logic [16:0][6:0]   offset;

  assign any_pass_next = any_pass_q | pass;
  assign any_fail_next = any_fail_q | ~pass;

  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      offset[lane] = offset_q[lane] ? 7'd2 : 7'd0;
    end
  end

  assign last_word = (dwell_q == DwellWords - 4'd1);
  assign pass      = ~(fail_q | error_i);

  // Pick the first phase at which some lane fails after one at which every lane passes
  logic [16:0] active;
  logic [7:0]  fail_any;
  logic [2:0]  chosen_phase;

  always_comb begin
    active = '0;
    for (int q = 0; q < 8; q++) begin
      active |= phase_pass_q[q];
    end
    for (int q = 0; q < 8; q++) begin
      fail_any[q] = |(~phase_pass_q[q] & active);
    end

    chosen_phase = 3'd0;
    for (int q = 7; q >= 0; q--) begin
      if (fail_any[q]) begin
        chosen_phase = 3'(q);
      end
    end
    for (int q = 7; q >= 0; q--) begin
      if (fail_any[q] && !fail_any[(q + 7) % 8]) begin
        chosen_phase = 3'(q);
      end
    end
  end

  // Register the choice, which settles one word after the phase scan, well inside StSettle
  logic [2:0] chosen_phase_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      chosen_phase_q <= 3'd0;
    end else begin
      chosen_phase_q <= chosen_phase;
    end
  end

  // Right edge window: the eye after the left edge, or the eye the sweep started in
  logic [16:0][4:0] right_window;

  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      right_window[lane] = right_valid_q[lane] ? right_step_q[lane] : first_fail_step_q[lane];
    end
  end

  // Centre each lane, taking the width of the first whole eye for a lane with one edge
  logic [16:0]      complete, partial, left_only;
  logic [16:0][7:0] width;
  logic [16:0]      ref_sel, ref_sel_q;
  logic [7:0]       ref_width, ref_width_q;
  logic             ref_valid_q;
  logic [16:0][7:0] centre, centre_q;
  logic [16:0]      centre_ok, centre_ok_q;

  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      complete[lane]  = left_valid_q[lane] && right_valid_q[lane];
      partial[lane]   = !complete[lane] && start_pass_q[lane] && first_fail_valid_q[lane];
      left_only[lane] = !complete[lane] && !partial[lane] && left_valid_q[lane];
      width[lane]     = 8'(fine_right_q[lane]) - 8'(fine_left_q[lane]);
    end

    // The lowest lane with a whole eye gives the reference: its one-hot select is registered,
    // and the width is then an AND-OR over the lanes rather than a chain of 17 multiplexers
    ref_sel   = complete & (~complete + 17'd1);
    ref_width = 8'd0;
    for (int lane = 0; lane < 17; lane++) begin
      ref_width |= ref_sel_q[lane] ? width[lane] : 8'd0;
    end

    for (int lane = 0; lane < 17; lane++) begin
      centre[lane]    = 8'd0;
      centre_ok[lane] = 1'b0;
      if (complete[lane]) begin
        centre[lane]    = 8'((9'(fine_left_q[lane]) + 9'(fine_right_q[lane])) >> 1);
        centre_ok[lane] = 1'b1;
      end else if (partial[lane]) begin
        centre[lane]    = 8'(fine_right_q[lane]) - (ref_width_q >> 1);
        centre_ok[lane] = ref_valid_q && (8'(fine_right_q[lane]) >= (ref_width_q >> 1));
      end else if (left_only[lane]) begin
        centre[lane]    = 8'(fine_left_q[lane]) + (ref_width_q >> 1);
        centre_ok[lane] = ref_valid_q && (centre[lane] <= 8'd127);
      end
    end
  end

  // Copy the step and the state into every lane one word later, so that no single register
  // drives the code arithmetic of all 17 lanes; the flow keeps the copies apart (flow/keep.tcl).
  // Both change together, so a lane's code follows the sequence one word late.
  logic [16:0][4:0] step_lane_q;
  logic [16:0][3:0] state_lane_q;

  // Per-lane strobes for the last word of a coarse or fine step, set one word ahead: the state
  // and step hold until the last word, and a start clears the dwell
  logic coarse_next, fine_left_next, fine_right_next;
  logic coarse_lane_q [17];
  logic fine_left_lane_q [17];
  logic fine_right_lane_q [17];

  // Per-lane strobe of the apply word, set from the centre word, so that the state's decode does
  // not drive the result registers of all 17 lanes
  logic apply_next;
  logic apply_lane_q [17];

  assign coarse_next     = !start_i && state_q == StCoarse && dwell_q == DwellWords - 4'd2;
  assign fine_left_next  = !start_i && state_q == StFineLeft && dwell_q == DwellWords - 4'd2;
  assign fine_right_next = !start_i && state_q == StFineRight && dwell_q == DwellWords - 4'd2;
  assign apply_next      = !start_i && state_q == StCentre;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_lane_q  <= '0;
      state_lane_q <= '0;
      for (int lane = 0; lane < 17; lane++) begin
        coarse_lane_q[lane]     <= 1'b0;
        fine_left_lane_q[lane]  <= 1'b0;
        fine_right_lane_q[lane] <= 1'b0;
        apply_lane_q[lane]      <= 1'b0;
      end
    end else begin
      for (int lane = 0; lane < 17; lane++) begin
        step_lane_q[lane]       <= step_q;
        state_lane_q[lane]      <= state_q;
        coarse_lane_q[lane]     <= coarse_next;
        fine_left_lane_q[lane]  <= fine_left_next;
        fine_right_lane_q[lane] <= fine_right_next;
        apply_lane_q[lane]      <= apply_next;
      end
    end
  end

  // Codes of the present step
  logic [16:0][6:0] code_d;

  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      unique case (state_lane_q[lane])
        4'(StCoarse): begin
          code_d[lane] = {step_lane_q[lane], 2'b00} + (second_q ? 7'd2 : 7'd0);
        end
        4'(StFineLeft): begin
          code_d[lane] = left_valid_q[lane] ?
                         {left_step_q[lane], 2'b00} + offset[lane] - 7'd4 +
                         7'(step_lane_q[lane]) : 7'd0;
        end
        4'(StFineRight): begin
          code_d[lane] = (right_window[lane] != 5'd0) ?
                         {right_window[lane], 2'b00} + offset[lane] - 7'd4 +
                         7'(step_lane_q[lane]) : 7'd0;
        end
        default: begin
          code_d[lane] = 7'd0;
        end
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q            <= StIdle;
      dwell_q            <= 4'd0;
      fail_q             <= '0;
      step_q             <= 5'd0;
      phase_pass_q       <= '0;
      phase_sel_o        <= 3'd0;
      deskew_code_o      <= '0;
      done_o             <= 1'b0;
      broken_o           <= '0;
      start_pass_q       <= '0;
      prev_pass_q        <= '0;
      any_pass_q         <= '0;
      any_fail_q         <= '0;
      left_valid_q       <= '0;
      right_valid_q      <= '0;
      first_fail_valid_q <= '0;
      left_step_q        <= '0;
      right_step_q       <= '0;
      first_fail_step_q  <= '0;
      left_found_q       <= '0;
      right_stop_q       <= '0;
      fine_left_q        <= '0;
      fine_right_q       <= '0;
      second_q           <= 1'b0;
      rescan_q           <= '0;
      offset_q           <= '0;
      ref_sel_q          <= '0;
      ref_width_q        <= 8'd0;
      ref_valid_q        <= 1'b0;
      centre_q           <= '0;
      centre_ok_q        <= '0;
    end else begin
      done_o <= 1'b0;

      // Collect errors of every lane over a dwell
      if (state_q != StIdle) begin
        dwell_q <= last_word ? 4'd0 : dwell_q + 4'd1;
        if (dwell_q < SettleWords || last_word) begin
          fail_q <= '0;
        end else begin
          fail_q <= fail_q | error_i;
        end
      end

      // Drive the codes of the present step
      if (state_q == StPhase) begin
        phase_sel_o   <= step_q[2:0];
        deskew_code_o <= '0;
      end else if (state_q != StIdle && state_q != StWidth && state_q != StRefWidth &&
                   state_q != StCentre && state_q != StApply) begin
        phase_sel_o   <= chosen_phase_q;
        deskew_code_o <= code_d;
      end

      // Per-lane results of the coarse and fine steps, on the lane's own strobe and step copy;
      // the second sweep's set-up and a start below take precedence
      for (int lane = 0; lane < 17; lane++) begin
        if (coarse_lane_q[lane] && !(second_q && !rescan_q[lane])) begin
          if (step_lane_q[lane] == 5'd0) begin
            start_pass_q[lane] <= pass[lane];
          end
          if (pass[lane]) begin
            any_pass_q[lane] <= 1'b1;
          end else begin
            any_fail_q[lane] <= 1'b1;
          end
          if (!pass[lane] && !first_fail_valid_q[lane]) begin
            first_fail_valid_q[lane] <= 1'b1;
            first_fail_step_q[lane]  <= step_lane_q[lane];
          end
          if (step_lane_q[lane] != 5'd0 && pass[lane] && !prev_pass_q[lane] &&
              !left_valid_q[lane]) begin
            left_valid_q[lane] <= 1'b1;
            left_step_q[lane]  <= step_lane_q[lane];
          end
          if (step_lane_q[lane] != 5'd0 && !pass[lane] && prev_pass_q[lane] &&
              left_valid_q[lane] && !right_valid_q[lane]) begin
            right_valid_q[lane] <= 1'b1;
            right_step_q[lane]  <= step_lane_q[lane];
          end
        end

        // Three codes below the coarse left edge, the first passing code wins
        if (fine_left_lane_q[lane]) begin
          if (pass[lane] && !left_found_q[lane]) begin
            left_found_q[lane] <= 1'b1;
            fine_left_q[lane]  <= code_d[lane];
          end else if (step_lane_q[lane] == 5'd3 && !left_found_q[lane]) begin
            fine_left_q[lane] <= {left_step_q[lane], 2'b00} + offset[lane];
          end
          if (step_lane_q[lane] == 5'd3) begin
            fine_right_q[lane] <= (right_window[lane] != 5'd0) ?
                                  {right_window[lane], 2'b00} + offset[lane] - 7'd4 : 7'd0;
          end
        end

        // Three codes below the coarse right edge, the last pass before a failure wins
        if (fine_right_lane_q[lane]) begin
          if (!pass[lane]) begin
            right_stop_q[lane] <= 1'b1;
          end else if (!right_stop_q[lane]) begin
            fine_right_q[lane] <= code_d[lane];
          end
        end
      end

      unique case (state_q)
        StIdle: ;

        // Phase scan with every deskew at code 0
        StPhase: begin
          if (last_word) begin
            phase_pass_q[step_q[2:0]] <= pass;
            if (step_q == 5'd7) begin
              step_q  <= 5'd0;
              state_q <= StSettle;
            end else begin
              step_q <= step_q + 5'd1;
            end
          end
        end

        // Let the lanes settle on the chosen phase, since a phase change upsets the word stream
        StSettle: begin
          if (last_word) begin
            state_q <= StCoarse;
          end
        end

        // Coarse sweep, every fourth code; each lane's edges are taken above
        StCoarse: begin
          if (last_word) begin
            prev_pass_q <= pass;

            // Sweep again between the codes for lanes that passed at every code
            if (step_q == 5'd31 && !second_q && |(any_pass_next & ~any_fail_next)) begin
              second_q           <= 1'b1;
              rescan_q           <= any_pass_next & ~any_fail_next;
              offset_q           <= any_pass_next & ~any_fail_next;
              step_q             <= 5'd0;
              for (int lane = 0; lane < 17; lane++) begin
                if (any_pass_next[lane] && !any_fail_next[lane]) begin
                  prev_pass_q[lane]        <= 1'b0;
                  left_valid_q[lane]       <= 1'b0;
                  right_valid_q[lane]      <= 1'b0;
                  first_fail_valid_q[lane] <= 1'b0;
                end
              end
            end else if (step_q == 5'd31) begin
              step_q  <= 5'd1;
              state_q <= StFineLeft;
            end else begin
              step_q <= step_q + 5'd1;
            end
          end
        end

        // Fine steps at the left and then the right edges, taken above
        StFineLeft: begin
          if (last_word) begin
            if (step_q == 5'd3) begin
              step_q  <= 5'd1;
              state_q <= StFineRight;
            end else begin
              step_q <= step_q + 5'd1;
            end
          end
        end

        StFineRight: begin
          if (last_word) begin
            if (step_q == 5'd3) begin
              state_q <= StWidth;
            end else begin
              step_q <= step_q + 5'd1;
            end
          end
        end

        // Register the reference lane, then its width
        StWidth: begin
          ref_sel_q   <= ref_sel;
          ref_valid_q <= |complete;
          state_q     <= StRefWidth;
        end

        StRefWidth: begin
          ref_width_q <= ref_width;
          state_q     <= StCentre;
        end

        // Centre every lane, registered before it drives the codes
        StCentre: begin
          centre_q    <= centre;
          centre_ok_q <= centre_ok;
          state_q     <= StApply;
        end

        // Apply the centres and report the broken lanes, on each lane's apply strobe below
        StApply: begin
          done_o  <= 1'b1;
          state_q <= StIdle;
        end

        default: state_q <= StIdle;
      endcase

      for (int lane = 0; lane < 17; lane++) begin
        if (apply_lane_q[lane]) begin
          broken_o[lane]      <= !any_pass_q[lane] || !any_fail_q[lane] || !centre_ok_q[lane];
          deskew_code_o[lane] <= centre_ok_q[lane] ? 7'(centre_q[lane]) : 7'd0;
        end
      end

      if (start_i) begin
        state_q            <= StPhase;
        step_q             <= 5'd0;
        dwell_q            <= 4'd0;
        fail_q             <= '0;
        broken_o           <= '0;
        start_pass_q       <= '0;
        prev_pass_q        <= '0;
        any_pass_q         <= '0;
        any_fail_q         <= '0;
        left_valid_q       <= '0;
        right_valid_q      <= '0;
        first_fail_valid_q <= '0;
        left_found_q       <= '0;
        right_stop_q       <= '0;
        second_q           <= 1'b0;
        rescan_q           <= '0;
        offset_q           <= '0;
      end
    end
  end

endmodule
