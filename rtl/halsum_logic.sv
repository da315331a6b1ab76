// Halsum slice logic

module halsum_logic
  import halsum_pkg::*;
(
  input  logic        clk_w_i,
  input  logic        rst_ni,
  input  logic        ck_q_i,
  output logic [3:0]  d_o,
  input  logic        ck4_i,
  input  logic [3:0]  q_i,
  output logic        idle_o,
  output logic [5:0]  w_o,
  output logic [5:0]  os_e_o,
  output logic [5:0]  os_o_o,
  output logic [5:0]  deskew_o,
  output logic [1:0]  far_mode_o,
  input  logic [15:0] wdata_i,
  output logic [15:0] rdata_o,
  input  logic        reg_we_i,
  input  logic [4:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o
);

  logic        rst_w_n;
  logic        rst_q_n;
  logic        rst_ck4_n;

  logic [15:0] prbs_word;
  logic [15:0] tx_next;
  logic [15:0] tx_after;
  logic [15:0] tx_word_q;
  logic        word_toggle_q;

  logic [15:0] rx_word;
  logic        rx_running;
  logic        rx_moving;
  logic [15:0] rx_prev_q;
  logic [15:0] aligned;
  logic [15:0] aligned_q;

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

  step_e       step;
  far_mode_e   far_mode;
  logic [5:0]  echo;
  logic [5:0]  even;
  logic [5:0]  odd;
  logic [6:0]  lag;
  logic [3:0]  rotation;
  logic [3:0]  rotation_used;
  logic [5:0]  deskew;
  logic [63:0] deskew_map;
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
  logic        checking;
  logic [15:0] errors;
  logic [15:0] checked;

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

  halsum_reset_sync u_rst_ck4 (
    .clk_i (ck4_i),
    .rst_ni(rst_ni),
    .rst_no(rst_ck4_n)
  );

  // Build the transmit word
  // The generator runs from reset and never restarts, so the sent stream stays periodic
  // across every training step.
  halsum_prbs_gen u_prbs (
    .clk_i    (clk_w_i),
    .rst_ni(rst_w_n),
    .word_o(prbs_word)
  );

  assign tx_next  = (step == StRun && user_data) ? wdata_i : ~prbs_word;
  assign tx_after = ~prbs7_word(prbs_word[15:9]);

  always_ff @(posedge clk_w_i or negedge rst_w_n) begin
    if (!rst_w_n) begin
      tx_word_q     <= '0;
      word_toggle_q <= 1'b0;
    end else begin
      tx_word_q     <= tx_next;
      word_toggle_q <= ~word_toggle_q;
    end
  end

  halsum_ser16to4 u_ser (
    .ck_q_i       (ck_q_i),
    .rst_ni       (rst_q_n),
    .word_i       (tx_word_q),
    .word_toggle_i(word_toggle_q),
    .d_o          (d_o)
  );

  // Gather the read word
  halsum_des4to16 u_des (
    .ck4_i     (ck4_i),
    .rst_ck4_ni(rst_ck4_n),
    .q_i       (q_i),
    .clk_w_i   (clk_w_i),
    .rst_w_ni  (rst_w_n),
    .restart_i (start),
    .word_o    (rx_word),
    .running_o (rx_running),
    .moving_o  (rx_moving)
  );

  always_ff @(posedge clk_w_i or negedge rst_w_n) begin
    if (!rst_w_n) begin
      rx_prev_q <= '0;
    end else begin
      rx_prev_q <= rx_word;
    end
  end

  // Align the read word
  assign rotation_used = force_rotation ? force_rotation_value : rotation;

  halsum_rotate u_rotate (
    .word_i    (rx_word),
    .prev_i    (rx_prev_q),
    .rotation_i(rotation_used),
    .word_o    (aligned)
  );

  always_ff @(posedge clk_w_i or negedge rst_w_n) begin
    if (!rst_w_n) begin
      aligned_q <= '0;
    end else begin
      aligned_q <= aligned;
    end
  end

  assign rdata_o = aligned_q;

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

  halsum_prbs_check u_check (
    .clk_i    (clk_w_i),
    .rst_ni   (rst_w_n),
    .enable_i (check_enable_q && step == StRun),
    .clear_i  (start || clear_errors),
    .word_i   (aligned_q),
    .started_o(checking),
    .errors_o (errors),
    .checked_o(checked)
  );

  // Train the codes
  halsum_sequencer u_sequencer (
    .clk_i            (clk_w_i),
    .rst_ni           (rst_w_n),
    .start_i          (start),
    .rx_word_i        (rx_word),
    .rx_prev_i        (rx_prev_q),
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
  assign w_o        = force_echo ? force_echo_value : echo;
  assign os_e_o     = force_even ? force_even_value : even;
  assign os_o_o     = force_odd ? force_odd_value : odd;
  assign deskew_o   = force_deskew ? force_deskew_value : deskew;

  // Expose the registers
  halsum_regs u_regs (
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
    .done_i                (done),
    .cal_fail_i            (cal_fail),
    .echo_range_i          (echo_range),
    .offset_range_i        (offset_range),
    .skew_range_i          (skew_range),
    .stall_i               (stall),
    .fail_step_i           (fail_step),
    .step_i                (step),
    .checking_i            (checking),
    .reading_i             (rx_running),
    .echo_i                (echo),
    .even_i                (even),
    .odd_i                 (odd),
    .lag_i                 (lag),
    .rotation_i            (rotation),
    .deskew_i              (deskew),
    .deskew_map_i          (deskew_map),
    .errors_i              (errors),
    .checked_i             (checked),
    .cal_words_i           (cal_words),
    .training_words_i      (training_words)
  );

endmodule
