// Halsum byte bench top: byte logic around eight model slices
module halsum_byte_tb;
  timeunit 1ps;
  timeprecision 1fs;

  import halsum_pkg::*;

  localparam int Bits = 8;
  localparam int Ring = halsum_model_pkg::Ring;

  // The wait exceeds the byte's time-outs, 2,028 word clocks in all.
  localparam int TrainingLimit = 2100;

  logic              clk_w;
  logic              ck_q;
  logic              rst_n;
  logic [4*Bits-1:0] d;
  logic [Bits-1:0]   ck4;
  logic [4*Bits-1:0] q;
  logic              idle;
  logic [6*Bits-1:0] w;
  logic [6*Bits-1:0] os_e;
  logic [6*Bits-1:0] os_o;
  logic [6*Bits-1:0] deskew;
  logic [1:0]        far_mode;
  logic [16*Bits-1:0] rdata;
  logic              reg_we;
  logic [4:0]        reg_addr;
  logic [15:0]       reg_wdata;
  logic [15:0]       reg_rdata;

  halsum_byte_logic u_logic (
    .clk_w_i    (clk_w),
    .rst_ni     (rst_n),
    .ck_q_i     (ck_q),
    .d_o        (d),
    .ck4_i      (ck4),
    .q_i        (q),
    .idle_o     (idle),
    .w_o        (w),
    .os_e_o     (os_e),
    .os_o_o     (os_o),
    .deskew_o   (deskew),
    .far_mode_o (far_mode),
    .wdata_i    ({Bits{16'hA5C3}}),
    .rdata_o    (rdata),
    .reg_we_i   (reg_we),
    .reg_addr_i (reg_addr),
    .reg_wdata_i(reg_wdata),
    .reg_rdata_o(reg_rdata)
  );

  // Write streams of the bits, with a silent one beyond each end of the byte
  // The outer bits take the model's bench source on their open side, so the silent
  // streams are never coupled in.
  int streams [Bits + 2][Ring];

  initial begin
    foreach (streams[0][i]) streams[0][i] = 0;
    foreach (streams[Bits + 1][i]) streams[Bits + 1][i] = 0;
  end

  // per-bit figures of the model, taken on request
  event refresh;
  int   w_best [Bits];
  int   os_e_best [Bits];
  int   os_o_best [Bits];
  real  centring_offset [Bits];

  for (genvar b = 0; b < Bits; b++) begin : g_slice
    halsum_model #(
      .Bit            (b),
      .Slices         (Bits),
      .NeighbourWrites({b < Bits - 1, b > 0})
    ) u_model (
      .ck_q_i     (ck_q),
      .d_i        (d[4*b +: 4]),
      .idle_i     (idle),
      .w_i        (w[6*b +: 6]),
      .os_e_i     (os_e[6*b +: 6]),
      .os_o_i     (os_o[6*b +: 6]),
      .deskew_i   (deskew[6*b +: 6]),
      .far_mode_i (far_mode),
      .ck4_o      (ck4[b]),
      .q_o        (q[4*b +: 4]),
      .next1_i    (streams[b]),
      .next2_i    (streams[b + 2]),
      .sent_o     (streams[b + 1])
    );

    always @(refresh) begin
      u_model.refresh_best();
      w_best[b] = u_model.w_best;
      os_e_best[b] = u_model.os_e_best;
      os_o_best[b] = u_model.os_o_best;
      centring_offset[b] = u_model.centring_offset_ui();
    end
  end

  `include "bench_clocks.svh"

  int          run_words;
  string       write_dir;
  int          write_fd [Bits];
  int          word_clock;
  int          run_start;
  int          first_word_clock [Bits];
  int          cal_word_clocks;
  int          training_word_clocks;
  int          waited_word_clocks;
  bit          trained;
  bit          failed;
  logic [15:0] status;
  logic [15:0] last_status;
  logic [15:0] count;

  // Note the word clock in which each bit first delivers the PRBS's first word
  always @(posedge clk_w) begin
    if (trained) begin
      for (int b = 0; b < Bits; b++) begin
        if (first_word_clock[b] < 0 && $countones(rdata[16*b +: 16] ^ PrbsFirstWord) <= 2)
          first_word_clock[b] = word_clock - run_start;
      end
    end
  end

  initial begin
    int stop;

    if (!$value$plusargs("run_words=%d", run_words)) run_words = 600;
    if (run_words < 64) $fatal(1, "tb: +run_words must be at least 64");
    if (!$value$plusargs("write_dir=%s", write_dir)) write_dir = "";
    foreach (write_fd[b]) begin
      write_fd[b] = 0;
      if (write_dir != "") begin
        write_fd[b] = $fopen($sformatf("%s/write_bits_%0d.txt", write_dir, b), "w");
        if (write_fd[b] == 0) $fatal(1, "tb: cannot write the write bits of bit %0d in %s", b, write_dir);
      end
    end

    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = RegStatus;
    reg_wdata = 16'h0000;
    word_clock = 0;
    run_start = 0;
    cal_word_clocks = -1;
    training_word_clocks = -1;
    waited_word_clocks = -1;
    last_status = 16'h0000;
    trained = 1'b0;
    failed = 1'b0;
    foreach (first_word_clock[b]) first_word_clock[b] = -1;
    stop = TrainingLimit;

    // hold reset for four word clocks
    repeat (4) @(posedge clk_w);
    rst_n = 1'b1;
    $display("tb: reset released, %0d bits", Bits);

    while (word_clock < stop) begin
      @(posedge clk_w);
      word_clock++;
      #1;
      read_register(RegStatus, status);
      if (status != last_status) begin
        $display("tb: word clock %0d: status %04h, step %0d, far_mode %0d", word_clock, status,
                 status[StatStepLsb +: 4], far_mode);
        last_status = status;
      end

      // stop waiting on a failure, whose codes are held
      if (!trained && !failed && status[StatCalFail]) begin
        failed = 1'b1;
        waited_word_clocks = word_clock;
        stop = word_clock + 4;
        $display("tb: training ended in cal_fail after %0d word clocks", word_clock);
      end

      // run on after a training that passed
      if (!trained && !failed && status[StatDone]) begin
        trained = 1'b1;
        run_start = word_clock;
        waited_word_clocks = word_clock;
        read_register(RegCalWords, count);
        cal_word_clocks = int'(count);
        read_register(RegTrainingWords, count);
        training_word_clocks = int'(count);
        stop = word_clock + run_words;
        $display("tb: training ended after %0d word clocks, %0d of them calibrating offsets and echo",
                 training_word_clocks, cal_word_clocks);
      end
    end
    if (!trained && !failed) begin
      waited_word_clocks = word_clock;
      $display("tb: training did not end in %0d word clocks", word_clock);
    end
    foreach (write_fd[b]) begin
      if (write_fd[b] != 0) begin
        $fwrite(write_fd[b], "\n");
        $fclose(write_fd[b]);
      end
    end
    report();
    $finish;
  end

  // Record the bits that each bit sends once training has passed, d[0] of each word first.
  // They are read at the ck_q fall, clear of their launch on the rise.
  always @(negedge ck_q) begin
    if (trained) begin
      foreach (write_fd[b]) begin
        if (write_fd[b] != 0)
          $fwrite(write_fd[b], "%b%b%b%b", d[4*b], d[4*b+1], d[4*b+2], d[4*b+3]);
      end
    end
  end

  task automatic report();
    logic [15:0] value;
    logic [15:0] byte_status;
    logic [15:0] delays;
    logic [63:0] clean_map;
    int          errors;
    int          bits_checked;
    int          earliest;
    int          latest;
    bit          all_seen;
    bit          clean;

    -> refresh;
    #1;
    read_register(RegStatus, status);
    read_register(RegByteStatus, byte_status);
    read_register(RegWordDelay, delays);
    if (cal_word_clocks < 0) cal_word_clocks = waited_word_clocks;
    if (training_word_clocks < 0) training_word_clocks = waited_word_clocks;

    // print each bit's codes and counts
    errors = 0;
    bits_checked = 0;
    earliest = 1 << 30;
    latest = -1;
    all_seen = 1'b1;
    clean = 1'b1;
    for (int b = 0; b < Bits; b++) begin
      write_register(RegBitSelect, 16'(b));
      read_register(RegDeskew, value);
      $display("bit%0d_deskew = %0d", b, value[5:0]);
      for (int i = 0; i < 4; i++) read_register(RegDeskewMap0 + 5'(i), clean_map[16 * i +: 16]);
      $display("tb: bit %0d clean deskew codes, code 63 first: %b", b, clean_map);
      $display("bit%0d_deskew_clean_codes = %0d", b, $countones(clean_map));
      read_register(RegEchoWeight, value);
      $display("bit%0d_w = %0d", b, value[5:0]);
      $display("bit%0d_w_best = %0d", b, w_best[b]);
      read_register(RegOffsetEven, value);
      $display("bit%0d_os_e = %0d", b, $signed(value[5:0]));
      $display("bit%0d_os_e_best = %0d", b, os_e_best[b]);
      read_register(RegOffsetOdd, value);
      $display("bit%0d_os_o = %0d", b, $signed(value[5:0]));
      $display("bit%0d_os_o_best = %0d", b, os_o_best[b]);
      read_register(RegLag, value);
      $display("bit%0d_lag = %0d", b, value[6:0]);
      read_register(RegRotation, value);
      $display("bit%0d_rotation = %0d", b, value[3:0]);
      $display("bit%0d_word_delay = %0d", b, delays[2*b +: 2]);
      $display("bit%0d_centring_offset_ui = %.4f", b, centring_offset[b]);
      read_register(RegErrors, value);
      $display("bit%0d_read_errors = %0d", b, value);
      errors += int'(value);
      if (value != 0) clean = 1'b0;
      read_register(RegCheckedWords, value);
      $display("bit%0d_read_bits_checked = %0d", b, 16 * int'(value));
      bits_checked += 16 * int'(value);
      if (value == 0) clean = 1'b0;
      $display("bit%0d_failed = %0d", b, byte_status[b]);
      $display("bit%0d_first_word_clock = %0d", b, first_word_clock[b]);
      if (first_word_clock[b] < 0) all_seen = 1'b0;
      if (first_word_clock[b] >= 0 && first_word_clock[b] < earliest) earliest = first_word_clock[b];
      if (first_word_clock[b] > latest) latest = first_word_clock[b];
    end

    // print the byte's figures and its verdict
    $display("cal_word_clocks = %0d", cal_word_clocks);
    $display("training_word_clocks = %0d", training_word_clocks);
    $display("waited_word_clocks = %0d", waited_word_clocks);
    $display("done = %0d", status[StatDone]);
    $display("cal_fail = %0d", status[StatCalFail]);
    $display("fail_step = %0d", status[StatFailStepLsb +: 4]);
    $display("failed_bits = %0d", byte_status[Bits-1:0]);
    $display("word_range = %0d", byte_status[ByteStatWordRange]);
    $display("skew_range = %0d", status[StatSkewRange]);
    $display("offset_range = %0d", status[StatOffsetRange]);
    $display("echo_range = %0d", status[StatEchoRange]);
    $display("strobe_stall = %0d", status[StatStall]);
    $display("read_errors = %0d", errors);
    $display("read_bits_checked = %0d", bits_checked);
    $display("first_word_spread = %0d", all_seen ? latest - earliest : -1);
    if (status[StatDone] && !status[StatCalFail] && clean && all_seen && latest == earliest) begin
      $display("byte_pass = 1");
      $display("tb: byte PASS, trained, aligned and error-free");
    end else begin
      $display("byte_pass = 0");
      $display("tb: byte FAIL, done %0d, cal_fail %0d, bits named %08b, read errors %0d",
               status[StatDone], status[StatCalFail], byte_status[Bits-1:0], errors);
      if (all_seen)
        $display("tb: first PRBS words delivered from word clock %0d to %0d of run", earliest,
                 latest);
      else
        $display("tb: not every bit delivered the first PRBS word");
    end
  endtask

endmodule
