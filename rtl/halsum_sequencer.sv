// Bring-up sequencer

module halsum_sequencer
  import halsum_pkg::*;
#(
  parameter int unsigned Bits = 1
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  start_i,
  input  logic [Bits-1:0][15:0] rx_word_i,
  input  logic [Bits-1:0][15:0] rx_prev_i,
  input  logic [Bits-1:0][15:0] aligned_i,
  input  logic [Bits-1:0][15:0] tx_word_i,
  input  logic [Bits-1:0][15:0] tx_next_i,
  input  logic [Bits-1:0][15:0] tx_after_i,
  input  logic [Bits-1:0]       rx_moving_i,
  input  logic                  force_lag_i,
  input  logic [6:0]            force_lag_value_i,
  output step_e                 step_o,
  output logic                  idle_o,
  output far_mode_e             far_mode_o,
  output logic [Bits-1:0][5:0]  echo_o,
  output logic [Bits-1:0][5:0]  even_o,
  output logic [Bits-1:0][5:0]  odd_o,
  output logic [Bits-1:0][6:0]  lag_o,
  output logic [Bits-1:0][3:0]  rotation_o,
  output logic [Bits-1:0][5:0]  deskew_o,
  output logic [Bits-1:0][63:0] deskew_map_o,
  output logic [Bits-1:0][1:0]  word_delay_o,
  output logic [Bits-1:0]       bit_fail_o,
  output logic                  word_range_o,
  output logic                  done_o,
  output logic                  cal_fail_o,
  output logic                  echo_range_o,
  output logic                  offset_range_o,
  output logic                  skew_range_o,
  output logic                  stall_o,
  output step_e                 fail_step_o,
  output logic [15:0]           cal_words_o,
  output logic [15:0]           training_words_o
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
  logic        word_range_q;
  logic        stall_q;
  step_e       fail_step_q;
  logic [Bits-1:0]      bit_fail_q;
  logic [Bits-1:0][1:0] still_q;
  logic [Bits-1:0][5:0] echo_q;
  logic [Bits-1:0][5:0] even_q;
  logic [Bits-1:0][5:0] odd_q;
  logic [Bits-1:0][6:0] lag_q;
  logic [Bits-1:0][3:0] rotation_q;
  logic [Bits-1:0][1:0] word_delay_q;

  logic                  centring;
  logic                  offset_every;
  logic                  start_centre;
  logic                  start_lag;
  logic                  start_offset;
  logic                  start_echo;
  logic                  start_align;
  logic                  start_byte;
  logic [Bits-1:0]       lag_done;
  logic [Bits-1:0][6:0]  lag_found;
  logic [Bits-1:0]       sar_done;
  logic [Bits-1:0]       sar_range;
  logic [Bits-1:0][5:0]  sar_even;
  logic [Bits-1:0][5:0]  sar_odd;
  logic [Bits-1:0]       lms_done;
  logic [Bits-1:0]       lms_range;
  logic [Bits-1:0][5:0]  lms_weight;
  logic [Bits-1:0]       align_done;
  logic [Bits-1:0][3:0]  align_rotation;
  logic [Bits-1:0]       centre_done;
  logic [Bits-1:0]       centre_range;
  logic [Bits-1:0][5:0]  centre_code;
  logic                  byte_done;
  logic [Bits-1:0]       byte_found;
  logic [Bits-1:0]       byte_fail;
  logic [Bits-1:0][1:0]  byte_delay;

  logic [Bits-1:0] bit_done;
  logic [Bits-1:0] bit_range;
  logic            step_done;
  logic            step_fail;
  logic [9:0]      timeout;
  logic            timed_out;
  logic [Bits-1:0] bit_still;
  logic            stalled;
  logic            failing;
  logic            training;
  logic            calibrating;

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
  assign start_byte   = enter_q && state_q == StByteAlign;

  // Repeat the engines for every bit
  for (genvar b = 0; b < Bits; b++) begin : g_bit
    logic [6:0]  lag;
    logic [17:0] sent;

    // Find the sent bits behind each read word
    assign lag = force_lag_i ? force_lag_value_i : lag_q[b];

    halsum_tx_history u_history (
      .clk_i     (clk_i),
      .rst_ni    (rst_ni),
      .tx_word_i (tx_word_i[b]),
      .tx_next_i (tx_next_i[b]),
      .tx_after_i(tx_after_i[b]),
      .lag_i     (lag),
      .sent_o    (sent)
    );

    halsum_lag_search u_lag (
      .clk_i    (clk_i),
      .rst_ni   (rst_ni),
      .start_i  (start_lag),
      .rx_word_i(rx_word_i[b]),
      .tx_word_i(tx_word_i[b]),
      .done_o   (lag_done[b]),
      .lag_o    (lag_found[b])
    );

    halsum_offset_sar u_offset (
      .clk_i      (clk_i),
      .rst_ni     (rst_ni),
      .start_i    (start_offset),
      .every_i    (offset_every),
      .rx_word_i  (rx_word_i[b]),
      .sent_i     (sent[16:1]),
      .done_o     (sar_done[b]),
      .range_o    (sar_range[b]),
      .code_even_o(sar_even[b]),
      .code_odd_o (sar_odd[b])
    );

    halsum_echo_lms u_echo (
      .clk_i    (clk_i),
      .rst_ni   (rst_ni),
      .start_i  (start_echo),
      .rx_word_i(rx_word_i[b]),
      .sent_i   (sent),
      .done_o   (lms_done[b]),
      .range_o  (lms_range[b]),
      .weight_o (lms_weight[b])
    );

    halsum_align u_align (
      .clk_i     (clk_i),
      .rst_ni    (rst_ni),
      .start_i   (start_align),
      .rx_word_i (rx_word_i[b]),
      .rx_prev_i (rx_prev_i[b]),
      .done_o    (align_done[b]),
      .rotation_o(align_rotation[b])
    );

    halsum_centre u_centre (
      .clk_i    (clk_i),
      .rst_ni   (rst_ni),
      .start_i  (start_centre),
      .enable_i (centring),
      .rx_word_i(rx_word_i[b]),
      .rx_tail_i(rx_prev_i[b][15:9]),
      .done_o   (centre_done[b]),
      .range_o  (centre_range[b]),
      .code_o   (centre_code[b]),
      .clean_o  (deskew_map_o[b])
    );
  end

  // Line the bits of a byte up on one word clock
  if (Bits > 1) begin : g_byte
    halsum_byte_align #(
      .Bits(Bits)
    ) u_byte (
      .clk_i  (clk_i),
      .rst_ni (rst_ni),
      .start_i(start_byte),
      .word_i (aligned_i),
      .done_o (byte_done),
      .found_o(byte_found),
      .fail_o (byte_fail),
      .delay_o(byte_delay)
    );
  end else begin : g_slice
    logic unused_aligned;

    assign unused_aligned = ^{aligned_i, start_byte};
    assign byte_done      = 1'b0;
    assign byte_found     = '0;
    assign byte_fail      = '0;
    assign byte_delay     = '0;
  end

  // Select the codes in use
  // The idle trims stay in force until the run-mode offset search replaces them.
  always_comb begin
    for (int b = 0; b < Bits; b++) begin
      unique case (state_q)
        StBias: begin
          echo_o[b] = '0;
          even_o[b] = '0;
          odd_o[b]  = '0;
        end
        StIdleOffset: begin
          echo_o[b] = '0;
          even_o[b] = sar_even[b];
          odd_o[b]  = sar_odd[b];
        end
        StCentre, StLag: begin
          echo_o[b] = '0;
          even_o[b] = even_q[b];
          odd_o[b]  = odd_q[b];
        end
        StOffset: begin
          echo_o[b] = EchoNominal;
          even_o[b] = sar_even[b];
          odd_o[b]  = sar_odd[b];
        end
        StEcho: begin
          echo_o[b] = lms_weight[b];
          even_o[b] = even_q[b];
          odd_o[b]  = odd_q[b];
        end
        StOffsetAgain: begin
          echo_o[b] = echo_q[b];
          even_o[b] = sar_even[b];
          odd_o[b]  = sar_odd[b];
        end
        default: begin
          echo_o[b] = echo_q[b];
          even_o[b] = even_q[b];
          odd_o[b]  = odd_q[b];
        end
      endcase
    end
  end

  // Detect the end of a step
  // A step module still shows the end of its previous run while it is being started. A step
  // ends when the engine of every bit is done, and fails when any bit flags its range.
  always_comb begin
    bit_done  = '0;
    bit_range = '0;
    timeout   = '0;
    unique case (state_q)
      StBias: begin
        for (int b = 0; b < Bits; b++) begin
          bit_done[b] = step_words_q >= 10'(BiasWords - 1) && still_q[b] == '0;
        end
        timeout = 10'(BiasTimeout);
      end
      StIdleOffset: begin
        bit_done  = enter_q ? '0 : sar_done;
        bit_range = sar_range;
        timeout   = 10'(IdleOffsetTimeout);
      end
      StCentre: begin
        bit_done  = enter_q ? '0 : centre_done;
        bit_range = centre_range;
        timeout   = 10'(CentreTimeout);
      end
      StLag: begin
        bit_done = enter_q ? '0 : lag_done;
        timeout  = 10'(LagTimeout);
      end
      StOffset, StOffsetAgain: begin
        bit_done  = enter_q ? '0 : sar_done;
        bit_range = sar_range;
        timeout   = 10'(OffsetTimeout);
      end
      StEcho: begin
        bit_done  = enter_q ? '0 : lms_done;
        bit_range = lms_range;
        timeout   = 10'(EchoTimeout);
      end
      StAlign: begin
        bit_done = enter_q ? '0 : align_done;
        timeout  = 10'(AlignTimeout);
      end
      StByteAlign: begin
        bit_done  = (enter_q || !byte_done) ? '0 : byte_found;
        bit_range = byte_fail;
        timeout   = 10'(ByteAlignTimeout);
      end
      default: begin
      end
    endcase
  end

  assign step_done   = &bit_done;
  assign step_fail   = |bit_range;
  assign timed_out   = timeout != '0 && step_words_q == timeout - 10'd1 && !step_done;
  assign training    = state_q != StRun && state_q != StFail;
  assign calibrating = state_q == StIdleOffset || state_q == StLag || state_q == StOffset ||
                       state_q == StEcho || state_q == StOffsetAgain;

  // Watch the read words flow
  // The bias wait ends only once every bit's write pointer moves, and a later step stops when
  // one of them stands still for StallWords word clocks.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      still_q <= {Bits{2'd3}};
    end else begin
      for (int b = 0; b < Bits; b++) begin
        if (rx_moving_i[b]) begin
          still_q[b] <= '0;
        end else if (still_q[b] != 2'd3) begin
          still_q[b] <= still_q[b] + 2'd1;
        end
      end
    end
  end

  always_comb begin
    for (int b = 0; b < Bits; b++) begin
      bit_still[b] = still_q[b] >= 2'(StallWords);
    end
  end

  assign stalled = training && state_q != StBias && |bit_still;
  assign failing = timed_out || stalled || (step_done && step_fail);

  // Choose the next step
  // A range flag or a time-out stops training with the codes held. Only a byte aligns its
  // bits on one word clock.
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
        StAlign:       state_d = (Bits > 1) ? StByteAlign : StRun;
        StByteAlign:   state_d = StRun;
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
      word_range_q     <= 1'b0;
      stall_q          <= 1'b0;
      fail_step_q      <= StFail;
      bit_fail_q       <= '0;
      echo_q           <= '0;
      even_q           <= '0;
      odd_q            <= '0;
      lag_q            <= '0;
      rotation_q       <= '0;
      word_delay_q     <= '0;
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
      word_range_q     <= 1'b0;
      stall_q          <= 1'b0;
      fail_step_q      <= StFail;
      bit_fail_q       <= '0;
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
            done_q     <= Bits == 1;
          end
          StByteAlign: begin
            word_delay_q <= byte_delay;
            done_q       <= 1'b1;
          end
          default: begin
          end
        endcase

        // Hold the codes on a failure and name the bits that failed
        if (failing) begin
          done_q         <= 1'b1;
          cal_fail_q     <= 1'b1;
          echo_q         <= echo_o;
          even_q         <= even_o;
          odd_q          <= odd_o;
          echo_range_q   <= state_q == StEcho && step_fail;
          offset_range_q <= (state_q == StIdleOffset || state_q == StOffset ||
                             state_q == StOffsetAgain) && step_fail;
          skew_range_q   <= state_q == StCentre && step_fail;
          word_range_q   <= state_q == StByteAlign && step_fail;
          stall_q        <= stalled;
          fail_step_q    <= state_q;
          if (stalled) begin
            bit_fail_q <= bit_still;
          end else if (timed_out && state_q == StByteAlign) begin
            bit_fail_q <= ~byte_found;
          end else if (timed_out) begin
            bit_fail_q <= ~bit_done;
          end else begin
            bit_fail_q <= bit_range;
          end
        end
      end
    end
  end

  // Request the far-end mode
  always_comb begin
    unique case (state_q)
      StCentre:    far_mode_o = FarPrbs;
      StAlign:     far_mode_o = FarKnown;
      StByteAlign: far_mode_o = FarMark;
      StRun:       far_mode_o = FarPrbs;
      default:     far_mode_o = FarIdle;
    endcase
  end

  assign step_o           = state_q;
  assign idle_o           = state_q == StBias || state_q == StIdleOffset || state_q == StCentre ||
                            state_q == StFail;
  assign deskew_o         = centre_code;
  assign lag_o            = lag_q;
  assign rotation_o       = rotation_q;
  assign word_delay_o     = word_delay_q;
  assign bit_fail_o       = bit_fail_q;
  assign word_range_o     = word_range_q;
  assign done_o           = done_q;
  assign cal_fail_o       = cal_fail_q;
  assign echo_range_o     = echo_range_q;
  assign offset_range_o   = offset_range_q;
  assign skew_range_o     = skew_range_q;
  assign stall_o          = stall_q;
  assign fail_step_o      = fail_step_q;
  assign cal_words_o      = cal_words_q;
  assign training_words_o = training_words_q;

endmodule
