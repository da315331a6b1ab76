// Halsum slice logic

module halsum_logic
  import halsum_pkg::*;
#(
  parameter int unsigned Bits = 1
) (
  input  logic               clk_w_i,
  input  logic               rst_ni,
  input  logic               ck_q_i,
  output logic [4*Bits-1:0]  d_o,
  input  logic [Bits-1:0]    ck4_i,
  input  logic [4*Bits-1:0]  q_i,
  output logic               idle_o,
  output logic [6*Bits-1:0]  w_o,
  output logic [6*Bits-1:0]  os_e_o,
  output logic [6*Bits-1:0]  os_o_o,
  output logic [6*Bits-1:0]  deskew_o,
  output logic [1:0]         far_mode_o,
  input  logic [16*Bits-1:0] wdata_i,
  output logic [16*Bits-1:0] rdata_o,
  input  logic               reg_we_i,
  input  logic [4:0]         reg_addr_i,
  input  logic [15:0]        reg_wdata_i,
  output logic [15:0]        reg_rdata_o
);

  logic        rst_w_n;
  logic        rst_q_n;
  logic        word_toggle_q;

  logic [Bits-1:0][15:0] tx_next;
  logic [Bits-1:0][15:0] tx_after;
  logic [Bits-1:0][15:0] tx_word_q;
  logic [Bits-1:0][15:0] rx_word;
  logic [Bits-1:0][15:0] rx_prev_q;
  logic [Bits-1:0][15:0] aligned_q;
  logic [Bits-1:0]       rx_running;
  logic [Bits-1:0]       rx_moving;
  logic [Bits-1:0]       checking;
  logic [Bits-1:0][15:0] errors;
  logic [Bits-1:0][15:0] checked;

  logic        start;
  logic        clear_errors;
  logic        user_data;
  logic        force_echo;
  logic        force_even;
  logic        force_odd;
  logic        force_lag;
  logic        force_rotation;
  logic        force_deskew;
  logic [5:0]  force_echo_value;
  logic [5:0]  force_even_value;
  logic [5:0]  force_odd_value;
  logic [6:0]  force_lag_value;
  logic [3:0]  force_rotation_value;
  logic [5:0]  force_deskew_value;
  logic [2:0]  bit_select;

  step_e                 step;
  far_mode_e             far_mode;
  logic [Bits-1:0][5:0]  echo;
  logic [Bits-1:0][5:0]  even;
  logic [Bits-1:0][5:0]  odd;
  logic [Bits-1:0][6:0]  lag;
  logic [Bits-1:0][3:0]  rotation;
  logic [Bits-1:0][5:0]  deskew;
  logic [Bits-1:0][63:0] deskew_map;
  logic [Bits-1:0][1:0]  word_delay;
  logic [Bits-1:0]       bit_fail;
  logic        word_range;
  logic        done;
  logic        cal_fail;
  logic        echo_range;
  logic        offset_range;
  logic        skew_range;
  logic        stall;
  step_e       fail_step;
  logic [15:0] cal_words;
  logic [15:0] training_words;
  logic        check_enable_q;
  logic        checker_on;

  logic [5:0]  shown_echo;
  logic [5:0]  shown_even;
  logic [5:0]  shown_odd;
  logic [6:0]  shown_lag;
  logic [3:0]  shown_rotation;
  logic [5:0]  shown_deskew;
  logic [63:0] shown_map;
  logic [15:0] shown_errors;
  logic [15:0] shown_checked;
  logic [15:0] byte_status;
  logic [15:0] word_delay_bits;

  // Synchronise reset release in each domain
  halsum_reset_sync u_rst_w (
    .clk_i (clk_w_i),
    .rst_ni(rst_ni),
    .rst_no(rst_w_n)
  );

  halsum_reset_sync u_rst_q (
    .clk_i (ck_q_i),
    .rst_ni(rst_ni),
    .rst_no(rst_q_n)
  );

  always_ff @(posedge clk_w_i or negedge rst_w_n) begin
    if (!rst_w_n) begin
      word_toggle_q <= 1'b0;
    end else begin
      word_toggle_q <= ~word_toggle_q;
    end
  end

  // Check the read PRBS
  // The check starts one word clock into run, because the word aligned on the edge that
  // enters run was still rotated the old way.
  always_ff @(posedge clk_w_i or negedge rst_w_n) begin
    if (!rst_w_n) begin
      check_enable_q <= 1'b0;
    end else begin
      check_enable_q <= step == StRun;
    end
  end

  assign checker_on = check_enable_q && step == StRun;

  // Repeat the data path for every bit
  for (genvar b = 0; b < Bits; b++) begin : g_bit
    logic        rst_ck4_n;
    logic [15:0] prbs_word;
    logic [3:0]  rotation_used;
    logic [15:0] aligned;
    logic [15:0] delivered;

    halsum_reset_sync u_rst_ck4 (
      .clk_i (ck4_i[b]),
      .rst_ni(rst_ni),
      .rst_no(rst_ck4_n)
    );

    // Build the transmit word
    // The generator runs from reset and never restarts, so the sent stream stays periodic
    // across every training step.
    halsum_prbs_gen #(
      .Seed(prbs7_seed(b))
    ) u_prbs (
      .clk_i (clk_w_i),
      .rst_ni(rst_w_n),
      .word_o(prbs_word)
    );

    assign tx_next[b]  = (step == StRun && user_data) ? wdata_i[16*b +: 16] : ~prbs_word;
    assign tx_after[b] = ~prbs7_word(prbs_word[15:9]);

    always_ff @(posedge clk_w_i or negedge rst_w_n) begin
      if (!rst_w_n) begin
        tx_word_q[b] <= '0;
      end else begin
        tx_word_q[b] <= tx_next[b];
      end
    end

    halsum_ser16to4 u_ser (
      .ck_q_i       (ck_q_i),
      .rst_ni       (rst_q_n),
      .word_i       (tx_word_q[b]),
      .word_toggle_i(word_toggle_q),
      .d_o          (d_o[4*b +: 4])
    );

    // Gather the read word
    halsum_des4to16 u_des (
      .ck4_i     (ck4_i[b]),
      .rst_ck4_ni(rst_ck4_n),
      .q_i       (q_i[4*b +: 4]),
      .clk_w_i   (clk_w_i),
      .rst_w_ni  (rst_w_n),
      .restart_i (start),
      .word_o    (rx_word[b]),
      .running_o (rx_running[b]),
      .moving_o  (rx_moving[b])
    );

    always_ff @(posedge clk_w_i or negedge rst_w_n) begin
      if (!rst_w_n) begin
        rx_prev_q[b] <= '0;
      end else begin
        rx_prev_q[b] <= rx_word[b];
      end
    end

    // Align the read word
    assign rotation_used = force_rotation ? force_rotation_value : rotation[b];

    halsum_rotate u_rotate (
      .word_i    (rx_word[b]),
      .prev_i    (rx_prev_q[b]),
      .rotation_i(rotation_used),
      .word_o    (aligned)
    );

    always_ff @(posedge clk_w_i or negedge rst_w_n) begin
      if (!rst_w_n) begin
        aligned_q[b] <= '0;
      end else begin
        aligned_q[b] <= aligned;
      end
    end

    // Delay the early bits of a byte by whole words
    if (Bits > 1) begin : g_delay
      logic [1:0][15:0] late_q;

      always_ff @(posedge clk_w_i or negedge rst_w_n) begin
        if (!rst_w_n) begin
          late_q <= '0;
        end else begin
          late_q <= {late_q[0], aligned_q[b]};
        end
      end

      always_comb begin
        unique case (word_delay[b])
          2'd1:    delivered = late_q[0];
          2'd2:    delivered = late_q[1];
          default: delivered = aligned_q[b];
        endcase
      end
    end else begin : g_direct
      assign delivered = aligned_q[b];
    end

    assign rdata_o[16*b +: 16] = delivered;

    halsum_prbs_check u_check (
      .clk_i    (clk_w_i),
      .rst_ni   (rst_w_n),
      .enable_i (checker_on),
      .clear_i  (start || clear_errors),
      .word_i   (delivered),
      .started_o(checking[b]),
      .errors_o (errors[b]),
      .checked_o(checked[b])
    );

    assign w_o[6*b +: 6]      = force_echo ? force_echo_value : echo[b];
    assign os_e_o[6*b +: 6]   = force_even ? force_even_value : even[b];
    assign os_o_o[6*b +: 6]   = force_odd ? force_odd_value : odd[b];
    assign deskew_o[6*b +: 6] = force_deskew ? force_deskew_value : deskew[b];
  end

  // Train the codes
  halsum_sequencer #(
    .Bits(Bits)
  ) u_sequencer (
    .clk_i            (clk_w_i),
    .rst_ni           (rst_w_n),
    .start_i          (start),
    .rx_word_i        (rx_word),
    .rx_prev_i        (rx_prev_q),
    .aligned_i        (aligned_q),
    .tx_word_i        (tx_word_q),
    .tx_next_i        (tx_next),
    .tx_after_i       (tx_after),
    .rx_moving_i      (rx_moving),
    .force_lag_i      (force_lag),
    .force_lag_value_i(force_lag_value),
    .step_o           (step),
    .idle_o           (idle_o),
    .far_mode_o       (far_mode),
    .echo_o           (echo),
    .even_o           (even),
    .odd_o            (odd),
    .lag_o            (lag),
    .rotation_o       (rotation),
    .deskew_o         (deskew),
    .deskew_map_o     (deskew_map),
    .word_delay_o     (word_delay),
    .bit_fail_o       (bit_fail),
    .word_range_o     (word_range),
    .done_o           (done),
    .cal_fail_o       (cal_fail),
    .echo_range_o     (echo_range),
    .offset_range_o   (offset_range),
    .skew_range_o     (skew_range),
    .stall_o          (stall),
    .fail_step_o      (fail_step),
    .cal_words_o      (cal_words),
    .training_words_o (training_words)
  );

  assign far_mode_o = far_mode;

  // Show one bit in the registers
  if (Bits > 1) begin : g_show_byte
    logic [$clog2(Bits)-1:0] shown;

    assign shown           = bit_select[$clog2(Bits)-1:0];
    assign shown_echo      = echo[shown];
    assign shown_even      = even[shown];
    assign shown_odd       = odd[shown];
    assign shown_lag       = lag[shown];
    assign shown_rotation  = rotation[shown];
    assign shown_deskew    = deskew[shown];
    assign shown_map       = deskew_map[shown];
    assign shown_errors    = errors[shown];
    assign shown_checked   = checked[shown];
    assign word_delay_bits = 16'(word_delay);

    always_comb begin
      byte_status                    = '0;
      byte_status[Bits-1:0]          = bit_fail;
      byte_status[ByteStatWordRange] = word_range;
    end
  end else begin : g_show_slice
    logic unused_byte;

    assign unused_byte     = ^{bit_select, bit_fail, word_delay, word_range};
    assign shown_echo      = echo;
    assign shown_even      = even;
    assign shown_odd       = odd;
    assign shown_lag       = lag;
    assign shown_rotation  = rotation;
    assign shown_deskew    = deskew;
    assign shown_map       = deskew_map;
    assign shown_errors    = errors;
    assign shown_checked   = checked;
    assign byte_status     = '0;
    assign word_delay_bits = '0;
  end

  // Expose the registers
  halsum_regs #(
    .Bits(Bits)
  ) u_regs (
    .clk_i                 (clk_w_i),
    .rst_ni                (rst_w_n),
    .we_i                  (reg_we_i),
    .addr_i                (reg_addr_i),
    .wdata_i               (reg_wdata_i),
    .rdata_o               (reg_rdata_o),
    .start_o               (start),
    .clear_errors_o        (clear_errors),
    .user_data_o           (user_data),
    .force_echo_o          (force_echo),
    .force_even_o          (force_even),
    .force_odd_o           (force_odd),
    .force_lag_o           (force_lag),
    .force_rotation_o      (force_rotation),
    .force_deskew_o        (force_deskew),
    .force_echo_value_o    (force_echo_value),
    .force_even_value_o    (force_even_value),
    .force_odd_value_o     (force_odd_value),
    .force_lag_value_o     (force_lag_value),
    .force_rotation_value_o(force_rotation_value),
    .force_deskew_value_o  (force_deskew_value),
    .bit_select_o          (bit_select),
    .done_i                (done),
    .cal_fail_i            (cal_fail),
    .echo_range_i          (echo_range),
    .offset_range_i        (offset_range),
    .skew_range_i          (skew_range),
    .stall_i               (stall),
    .fail_step_i           (fail_step),
    .step_i                (step),
    .checking_i            (&checking),
    .reading_i             (&rx_running),
    .echo_i                (shown_echo),
    .even_i                (shown_even),
    .odd_i                 (shown_odd),
    .lag_i                 (shown_lag),
    .rotation_i            (shown_rotation),
    .deskew_i              (shown_deskew),
    .deskew_map_i          (shown_map),
    .errors_i              (shown_errors),
    .checked_i             (shown_checked),
    .cal_words_i           (cal_words),
    .training_words_i      (training_words),
    .byte_status_i         (byte_status),
    .word_delay_i          (word_delay_bits)
  );

endmodule
