// Bring-up sequencer

module halsum_sequencer
  import halsum_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [15:0] rx_word_i,
  input  logic [15:0] rx_prev_i,
  input  logic [15:0] tx_word_i,
  input  logic [15:0] tx_next_i,
  input  logic [15:0] tx_after_i,
  input  logic        rx_moving_i,
  input  logic        force_lag_i,
  input  logic [6:0]  force_lag_value_i,
  output step_e       step_o,
  output logic        idle_o,
  output far_mode_e   far_mode_o,
  output logic [5:0]  echo_o,
  output logic [5:0]  even_o,
  output logic [5:0]  odd_o,
  output logic [6:0]  lag_o,
  output logic [3:0]  rotation_o,
  output logic [5:0]  deskew_o,
  output logic [63:0] deskew_map_o,
  output logic        done_o,
  output logic        cal_fail_o,
  output logic        echo_range_o,
  output logic        offset_range_o,
  output logic        skew_range_o,
  output logic        stall_o,
  output step_e       fail_step_o,
  output logic [15:0] cal_words_o,
  output logic [15:0] training_words_o
);

  step_e       state_q;
  step_e       state_d;
  logic        enter_q;
  logic [9:0]  step_words_q;
  logic [15:0] cal_words_q;
  logic [15:0] training_words_q;
  logic        done_q;
  logic        cal_fail_q;
  logic        echo_range_q;
  logic        offset_range_q;
  logic        skew_range_q;
  logic        stall_q;
  step_e       fail_step_q;
  logic [1:0]  still_q;
  logic [5:0]  echo_q;
  logic [5:0]  even_q;
  logic [5:0]  odd_q;
  logic [6:0]  lag_q;
  logic [3:0]  rotation_q;

  logic [6:0]  lag;
  logic [17:0] sent;
  logic        centring;
  logic        offset_every;
  logic        start_centre;
  logic        start_lag;
  logic        start_offset;
  logic        start_echo;
  logic        start_align;
  logic        lag_done;
  logic [6:0]  lag_found;
  logic        sar_done;
  logic        sar_range;
  logic [5:0]  sar_even;
  logic [5:0]  sar_odd;
  logic        lms_done;
  logic        lms_range;
  logic [5:0]  lms_weight;
  logic        align_done;
  logic [3:0]  align_rotation;
  logic        centre_done;
  logic        centre_range;
  logic [5:0]  centre_code;

  logic        step_done;
  logic        step_fail;
  logic [9:0]  timeout;
  logic        timed_out;
  logic        stalled;
  logic        failing;
  logic        training;
  logic        calibrating;

  // Find the sent bits behind each read word
  assign lag = force_lag_i ? force_lag_value_i : lag_q;

  halsum_tx_history u_history (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .tx_word_i (tx_word_i),
    .tx_next_i (tx_next_i),
    .tx_after_i(tx_after_i),
    .lag_i     (lag),
    .sent_o    (sent)
  );

  // Run the steps
  // Icarus drops the enum type of a constant used in a port expression, so the comparisons
  // are named first.
  assign centring     = state_q == StCentre;
  assign offset_every = state_q == StIdleOffset;
  assign start_centre = enter_q && centring;
  assign start_lag    = enter_q && state_q == StLag;
  assign start_offset = enter_q && (state_q == StIdleOffset || state_q == StOffset ||
                                    state_q == StOffsetAgain);
  assign start_echo   = enter_q && state_q == StEcho;
  assign start_align  = enter_q && state_q == StAlign;

  halsum_lag_search u_lag (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .start_i  (start_lag),
    .rx_word_i(rx_word_i),
    .tx_word_i(tx_word_i),
    .done_o   (lag_done),
    .lag_o    (lag_found)
  );

  halsum_offset_sar u_offset (
    .clk_i      (clk_i),
    .rst_ni     (rst_ni),
    .start_i    (start_offset),
    .every_i    (offset_every),
    .rx_word_i  (rx_word_i),
    .sent_i     (sent[16:1]),
    .done_o     (sar_done),
    .range_o    (sar_range),
    .code_even_o(sar_even),
    .code_odd_o (sar_odd)
  );

  halsum_echo_lms u_echo (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .start_i  (start_echo),
    .rx_word_i(rx_word_i),
    .sent_i   (sent),
    .done_o   (lms_done),
    .range_o  (lms_range),
    .weight_o (lms_weight)
  );

  halsum_align u_align (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .start_i   (start_align),
    .rx_word_i (rx_word_i),
    .rx_prev_i (rx_prev_i),
    .done_o    (align_done),
    .rotation_o(align_rotation)
  );

  halsum_centre u_centre (
    .clk_i    (clk_i),
    .rst_ni   (rst_ni),
    .start_i  (start_centre),
    .enable_i (centring),
    .rx_word_i(rx_word_i),
    .rx_tail_i(rx_prev_i[15:9]),
    .done_o   (centre_done),
    .range_o  (centre_range),
    .code_o   (centre_code),
    .clean_o  (deskew_map_o)
  );

  // Select the codes in use
  // The idle trims stay in force until the run-mode offset search replaces them.
  always_comb begin
    unique case (state_q)
      StBias: begin
        echo_o = '0;
        even_o = '0;
        odd_o  = '0;
      end
      StIdleOffset: begin
        echo_o = '0;
        even_o = sar_even;
        odd_o  = sar_odd;
      end
      StCentre, StLag: begin
        echo_o = '0;
        even_o = even_q;
        odd_o  = odd_q;
      end
      StOffset: begin
        echo_o = EchoNominal;
        even_o = sar_even;
        odd_o  = sar_odd;
      end
      StEcho: begin
        echo_o = lms_weight;
        even_o = even_q;
        odd_o  = odd_q;
      end
      StOffsetAgain: begin
        echo_o = echo_q;
        even_o = sar_even;
        odd_o  = sar_odd;
      end
      default: begin
        echo_o = echo_q;
        even_o = even_q;
        odd_o  = odd_q;
      end
    endcase
  end

  // Detect the end of a step
  // A step module still shows the end of its previous run while it is being started.
  always_comb begin
    step_done = 1'b0;
    step_fail = 1'b0;
    timeout   = '0;
    unique case (state_q)
      StBias: begin
        step_done = step_words_q >= 10'(BiasWords - 1) && still_q == '0;
        timeout   = 10'(BiasTimeout);
      end
      StIdleOffset: begin
        step_done = !enter_q && sar_done;
        step_fail = sar_range;
        timeout   = 10'(IdleOffsetTimeout);
      end
      StCentre: begin
        step_done = !enter_q && centre_done;
        step_fail = centre_range;
        timeout   = 10'(CentreTimeout);
      end
      StLag: begin
        step_done = !enter_q && lag_done;
        timeout   = 10'(LagTimeout);
      end
      StOffset, StOffsetAgain: begin
        step_done = !enter_q && sar_done;
        step_fail = sar_range;
        timeout   = 10'(OffsetTimeout);
      end
      StEcho: begin
        step_done = !enter_q && lms_done;
        step_fail = lms_range;
        timeout   = 10'(EchoTimeout);
      end
      StAlign: begin
        step_done = !enter_q && align_done;
        timeout   = 10'(AlignTimeout);
      end
      default: begin
      end
    endcase
  end

  assign timed_out   = timeout != '0 && step_words_q == timeout - 10'd1 && !step_done;
  assign training    = state_q != StRun && state_q != StFail;
  assign calibrating = state_q == StIdleOffset || state_q == StLag || state_q == StOffset ||
                       state_q == StEcho || state_q == StOffsetAgain;

  // Watch the read words flow
  // The bias wait ends only once the write pointer moves, and a later step stops when it
  // stands still for StallWords word clocks.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      still_q <= 2'd3;
    end else if (rx_moving_i) begin
      still_q <= '0;
    end else if (still_q != 2'd3) begin
      still_q <= still_q + 2'd1;
    end
  end

  assign stalled = training && state_q != StBias && still_q >= 2'(StallWords);
  assign failing = timed_out || stalled || (step_done && step_fail);

  // Choose the next step
  // A range flag or a time-out stops training with the codes held.
  always_comb begin
    state_d = state_q;
    if (failing) begin
      state_d = StFail;
    end else if (step_done) begin
      unique case (state_q)
        StBias:        state_d = StIdleOffset;
        StIdleOffset:  state_d = StCentre;
        StCentre:      state_d = StLag;
        StLag:         state_d = StOffset;
        StOffset:      state_d = StEcho;
        StEcho:        state_d = StOffsetAgain;
        StOffsetAgain: state_d = StAlign;
        StAlign:       state_d = StRun;
        default:       state_d = state_q;
      endcase
    end
  end

  // Step through training
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= StBias;
      enter_q          <= 1'b1;
      step_words_q     <= '0;
      cal_words_q      <= '0;
      training_words_q <= '0;
      done_q           <= 1'b0;
      cal_fail_q       <= 1'b0;
      echo_range_q     <= 1'b0;
      offset_range_q   <= 1'b0;
      skew_range_q     <= 1'b0;
      stall_q          <= 1'b0;
      fail_step_q      <= StFail;
      echo_q           <= '0;
      even_q           <= '0;
      odd_q            <= '0;
      lag_q            <= '0;
      rotation_q       <= '0;
    end else if (start_i) begin
      state_q          <= StBias;
      enter_q          <= 1'b1;
      step_words_q     <= '0;
      cal_words_q      <= '0;
      training_words_q <= '0;
      done_q           <= 1'b0;
      cal_fail_q       <= 1'b0;
      echo_range_q     <= 1'b0;
      offset_range_q   <= 1'b0;
      skew_range_q     <= 1'b0;
      stall_q          <= 1'b0;
      fail_step_q      <= StFail;
    end else begin
      state_q      <= state_d;
      enter_q      <= 1'b0;
      step_words_q <= step_words_q + 10'd1;

      // Count the calibration and the whole bring-up
      if (calibrating && cal_words_q != 16'hFFFF) begin
        cal_words_q <= cal_words_q + 16'd1;
      end
      if (training && training_words_q != 16'hFFFF) begin
        training_words_q <= training_words_q + 16'd1;
      end

      if (step_done || failing) begin
        enter_q      <= 1'b1;
        step_words_q <= '0;
        unique case (state_q)
          StIdleOffset:  {even_q, odd_q} <= {sar_even, sar_odd};
          StLag:         lag_q <= lag_found;
          StOffset:      {even_q, odd_q} <= {sar_even, sar_odd};
          StEcho:        echo_q <= lms_weight;
          StOffsetAgain: {even_q, odd_q} <= {sar_even, sar_odd};
          StAlign: begin
            rotation_q <= align_rotation;
            done_q     <= 1'b1;
          end
          default: begin
          end
        endcase

        // Hold the codes on a failure
        if (failing) begin
          done_q         <= 1'b1;
          cal_fail_q     <= 1'b1;
          echo_q         <= echo_o;
          even_q         <= even_o;
          odd_q          <= odd_o;
          echo_range_q   <= state_q == StEcho && lms_range;
          offset_range_q <= (state_q == StIdleOffset || state_q == StOffset ||
                             state_q == StOffsetAgain) && sar_range;
          skew_range_q   <= state_q == StCentre && centre_range;
          stall_q        <= stalled;
          fail_step_q    <= state_q;
        end
      end
    end
  end

  // Request the far-end mode
  always_comb begin
    unique case (state_q)
      StCentre: far_mode_o = FarPrbs;
      StAlign:  far_mode_o = FarKnown;
      StRun:    far_mode_o = FarPrbs;
      default:  far_mode_o = FarIdle;
    endcase
  end

  assign step_o         = state_q;
  assign idle_o         = state_q == StBias || state_q == StIdleOffset || state_q == StCentre ||
                          state_q == StFail;
  assign deskew_o       = centre_code;
  assign lag_o          = lag_q;
  assign rotation_o     = rotation_q;
  assign done_o         = done_q;
  assign cal_fail_o     = cal_fail_q;
  assign echo_range_o   = echo_range_q;
  assign offset_range_o = offset_range_q;
  assign skew_range_o   = skew_range_q;
  assign stall_o        = stall_q;
  assign fail_step_o    = fail_step_q;
  assign cal_words_o    = cal_words_q;
  assign training_words_o = training_words_q;

endmodule
