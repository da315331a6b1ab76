// Halsum bench top: logic around the model
module halsum_tb;
  timeunit 1ps;
  timeprecision 1fs;

  // register map of the logic
  localparam logic [4:0] AddrControl = halsum_pkg::RegControl;
  localparam logic [4:0] AddrStatus = halsum_pkg::RegStatus;
  localparam logic [4:0] AddrEcho = halsum_pkg::RegEchoWeight;
  localparam logic [4:0] AddrOffsetE = halsum_pkg::RegOffsetEven;
  localparam logic [4:0] AddrOffsetO = halsum_pkg::RegOffsetOdd;
  localparam logic [4:0] AddrLag = halsum_pkg::RegLag;
  localparam logic [4:0] AddrRotation = halsum_pkg::RegRotation;
  localparam logic [4:0] AddrForceEcho = halsum_pkg::RegForceEchoWeight;
  localparam logic [4:0] AddrErrors = halsum_pkg::RegErrors;
  localparam logic [4:0] AddrCheckedWords = halsum_pkg::RegCheckedWords;
  localparam logic [4:0] AddrCalWords = halsum_pkg::RegCalWords;
  localparam logic [4:0] AddrTrainingWords = halsum_pkg::RegTrainingWords;
  localparam logic [4:0] AddrDeskew = halsum_pkg::RegDeskew;
  localparam logic [4:0] AddrDeskewMap0 = halsum_pkg::RegDeskewMap0;
  localparam int StartBit = halsum_pkg::CtrlStart;
  localparam int ForceEchoBit = halsum_pkg::CtrlForceEcho;

  // status register
  localparam int DoneBit = halsum_pkg::StatDone;
  localparam int CalFailBit = halsum_pkg::StatCalFail;
  localparam int EchoRangeBit = halsum_pkg::StatEchoRange;
  localparam int OffsetRangeBit = halsum_pkg::StatOffsetRange;
  localparam int SkewRangeBit = halsum_pkg::StatSkewRange;
  localparam int StallBit = halsum_pkg::StatStall;
  localparam int StepLsb = halsum_pkg::StatStepLsb;
  localparam int FailStepLsb = halsum_pkg::StatFailStepLsb;

  // The wait exceeds the sum of the time-outs, so a training that ends in cal_fail is
  // reported with more word clocks than any limit on the calibration allows.
  localparam int TrainingLimit = 2100;
  localparam int RunWords = 2000;

  logic        clk_w;
  logic        ck_q;
  logic        rst_n;
  logic [3:0]  d;
  logic        ck4;
  logic [3:0]  q;
  logic        idle;
  logic [5:0]  w;
  logic [5:0]  os_e;
  logic [5:0]  os_o;
  logic [5:0]  deskew;
  logic [1:0]  far_mode;
  logic [15:0] rdata;
  logic        reg_we;
  logic [4:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic [15:0] reg_rdata;

  halsum_logic u_logic (
    .clk_w_i     (clk_w),
    .rst_ni      (rst_n),
    .ck_q_i      (ck_q),
    .d_o         (d),
    .ck4_i       (ck4),
    .q_i         (q),
    .idle_o      (idle),
    .w_o         (w),
    .os_e_o      (os_e),
    .os_o_o      (os_o),
    .deskew_o    (deskew),
    .far_mode_o  (far_mode),
    .wdata_i     (16'hA5C3),
    .rdata_o     (rdata),
    .reg_we_i    (reg_we),
    .reg_addr_i  (reg_addr),
    .reg_wdata_i (reg_wdata),
    .reg_rdata_o (reg_rdata)
  );

  // The slice's neighbours are the model's bench sources, so no write stream comes in.
  int no_stream [halsum_model_pkg::Ring];
  int sent [halsum_model_pkg::Ring];

  initial foreach (no_stream[i]) no_stream[i] = 0;

  halsum_model u_model (
    .ck_q_i     (ck_q),
    .d_i        (d),
    .idle_i     (idle),
    .w_i        (w),
    .os_e_i     (os_e),
    .os_o_i     (os_o),
    .deskew_i   (deskew),
    .far_mode_i (far_mode),
    .ck4_o      (ck4),
    .q_o        (q),
    .next1_i    (no_stream),
    .next2_i    (no_stream),
    .sent_o     (sent)
  );

  `include "bench_clocks.svh"

  int          words;
  int          force_w;
  bit          retrain;
  string       write_file;
  int          write_fd;
  string       trace_file;
  int          trace_fd;
  bit          writing;
  int          waited_word_clocks;
  int          word_clock;
  int          training_start;
  int          cal_word_clocks;
  int          training_word_clocks;
  int          steps_cal_word_clocks;
  logic [15:0] status;
  logic [15:0] count;
  logic [15:0] last_status;

  initial begin
    int   stop;
    bit   trained;
    bit   failed;
    bit   retrained;

    if (!$value$plusargs("words=%d", words)) words = 0;
    if (!$value$plusargs("force_w_run=%d", force_w)) force_w = -1;
    retrain = $test$plusargs("retrain");
    if (!$value$plusargs("write_file=%s", write_file)) write_file = "";
    write_fd = 0;
    if (!$value$plusargs("trace_file=%s", trace_file)) trace_file = "";
    trace_fd = 0;
    if (trace_file != "") begin
      trace_fd = $fopen(trace_file, "w");
      if (trace_fd == 0) $fatal(1, "tb: cannot write %s", trace_file);
      $fwrite(trace_fd, "# word_clock step w os_e os_o deskew\n");
    end
    writing = 1'b0;
    waited_word_clocks = 0;
    if (write_file != "") begin
      write_fd = $fopen(write_file, "w");
      if (write_fd == 0) $fatal(1, "tb: cannot write %s", write_file);
    end
    if (force_w > 63) $fatal(1, "tb: +force_w_run must be 0 to 63");

    rst_n = 1'b0;
    reg_we = 1'b0;
    reg_addr = AddrStatus;
    reg_wdata = 16'h0000;
    word_clock = 0;
    training_start = 0;
    cal_word_clocks = -1;
    training_word_clocks = -1;
    steps_cal_word_clocks = 0;
    last_status = 16'h0000;
    trained = 1'b0;
    failed = 1'b0;
    retrained = 1'b0;
    stop = (words > 0) ? words : TrainingLimit + RunWords;

    // hold reset for four word clocks
    repeat (4) @(posedge clk_w);
    rst_n = 1'b1;
    $display("tb: reset released");

    while (word_clock < stop) begin
      @(posedge clk_w);
      word_clock++;
      #1;
      read_register(AddrStatus, status);
      if (trace_fd != 0 && !trained) begin
        $fwrite(trace_fd, "%0d %0d %0d %0d %0d %0d\n", word_clock - training_start,
                status[StepLsb +: 4], w, $signed(os_e), $signed(os_o), deskew);
      end
      // add up the calibration steps as the bench sees them
      if (!trained && status[StepLsb +: 4] inside {halsum_pkg::StIdleOffset, halsum_pkg::StLag,
                                                    halsum_pkg::StOffset, halsum_pkg::StEcho,
                                                    halsum_pkg::StOffsetAgain})
        steps_cal_word_clocks++;

      if (status != last_status) begin
        $display("tb: word clock %0d: status %04h, w %0d, os_e %0d, os_o %0d, deskew %0d, far_mode %0d",
                 word_clock, status, w, $signed(os_e), $signed(os_o), deskew, far_mode);
        last_status = status;
      end

      // stop waiting at the limit if training has not passed by then
      if (!trained && word_clock - training_start == TrainingLimit) stop = word_clock;

      // note a failed training, which the bench keeps waiting on
      if (!trained && !failed && status[CalFailBit]) begin
        failed = 1'b1;
        $display("tb: training ended in cal_fail after %0d word clocks",
                 word_clock - training_start);
      end

      // end training on done without cal_fail
      if (!trained && status[DoneBit] && !status[CalFailBit]) begin
        trained = 1'b1;
        waited_word_clocks = word_clock - training_start;
        read_register(AddrCalWords, count);
        cal_word_clocks = int'(count);
        read_register(AddrTrainingWords, count);
        training_word_clocks = int'(count);
        writing = 1'b1;
        $display("tb: training ended after %0d word clocks, %0d of them calibrating offsets and echo",
                 training_word_clocks, cal_word_clocks);
        if (status[DoneBit] && force_w >= 0) begin
          write_register(AddrForceEcho, 16'(force_w));
          write_register(AddrControl, 16'd1 << ForceEchoBit);
          word_clock += 4;
          $display("tb: w forced to %0d", force_w);
        end
        if (retrain && !retrained) begin
          retrained = 1'b1;
          trained = 1'b0;
          failed = 1'b0;
          repeat (16) @(posedge clk_w);
          word_clock += 16;
          write_register(AddrControl, 16'd1 << StartBit);
          word_clock += 2;
          training_start = word_clock;
          steps_cal_word_clocks = 0;
          $display("tb: retraining from word clock %0d", word_clock);
        end else if (words == 0) begin
          stop = word_clock + RunWords;
        end
      end
    end
    if (!trained) begin
      waited_word_clocks = word_clock - training_start;
      cal_word_clocks = waited_word_clocks;
      training_word_clocks = waited_word_clocks;
      $display("tb: training did not pass in %0d word clocks", waited_word_clocks);
    end
    if (trace_fd != 0) $fclose(trace_fd);
    if (write_fd != 0) begin
      $fwrite(write_fd, "\n");
      $fclose(write_fd);
    end
    report();
    $finish;
  end

  // Record the bits that the logic sends once training has ended, d[0] of each word first.
  // They are read at the ck_q fall, clear of their launch on the rise.
  always @(negedge ck_q) begin
    if (writing && write_fd != 0) $fwrite(write_fd, "%b%b%b%b", d[0], d[1], d[2], d[3]);
  end

  task automatic report();
    logic [15:0] echo;
    logic [15:0] offset_e;
    logic [15:0] offset_o;
    logic [15:0] lag;
    logic [15:0] rotation;
    logic [15:0] errors;
    logic [15:0] checked;
    logic [15:0] code;
    logic [63:0] clean;
    read_register(AddrStatus, status);
    read_register(AddrEcho, echo);
    read_register(AddrOffsetE, offset_e);
    read_register(AddrOffsetO, offset_o);
    read_register(AddrLag, lag);
    read_register(AddrRotation, rotation);
    read_register(AddrErrors, errors);
    read_register(AddrCheckedWords, checked);
    read_register(AddrDeskew, code);
    for (int i = 0; i < 4; i++) read_register(AddrDeskewMap0 + 5'(i), clean[16 * i +: 16]);
    u_model.refresh_best();
    $display("tb: clean deskew codes, code 63 first: %b", clean);
    $display("cal_word_clocks = %0d", cal_word_clocks);
    $display("training_word_clocks = %0d", training_word_clocks);
    $display("steps_cal_word_clocks = %0d", steps_cal_word_clocks);
    $display("waited_word_clocks = %0d", waited_word_clocks);
    $display("done = %0d", status[DoneBit]);
    $display("cal_fail = %0d", status[CalFailBit]);
    $display("echo_range = %0d", status[EchoRangeBit]);
    $display("offset_range = %0d", status[OffsetRangeBit]);
    $display("skew_range = %0d", status[SkewRangeBit]);
    $display("strobe_stall = %0d", status[StallBit]);
    $display("fail_step = %0d", status[FailStepLsb +: 4]);
    $display("deskew = %0d", code[5:0]);
    $display("deskew_clean_codes = %0d", $countones(clean));
    $display("centring_offset_ui = %.4f", u_model.centring_offset_ui());
    $display("w = %0d", echo[5:0]);
    $display("os_e = %0d", $signed(offset_e[5:0]));
    $display("os_o = %0d", $signed(offset_o[5:0]));
    $display("lag = %0d", lag);
    $display("rotation = %0d", rotation);
    $display("read_errors = %0d", errors);
    $display("read_bits_checked = %0d", 16 * checked);
    $display("w_best = %0d", u_model.w_best);
    $display("os_e_best = %0d", u_model.os_e_best);
    $display("os_o_best = %0d", u_model.os_o_best);
  endtask

endmodule
