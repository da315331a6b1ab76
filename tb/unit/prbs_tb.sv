// PRBS generator and checker bench

`timescale 1ps / 1ps

module prbs_tb;

  import halsum_pkg::*;

  localparam string BenchName = "prbs_tb";
  `include "unit_bench.svh"

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  // Keep the serial reference from the seed
  localparam int unsigned StreamBits = 16 * PrbsPeriod * 4;
  bit reference [StreamBits];

  function automatic logic [15:0] reference_word(int unsigned index);
    logic [15:0] word;
    for (int i = 0; i < 16; i++) begin
      word[i] = reference[(16 * index + i) % StreamBits];
    end
    return word;
  endfunction

  always #8000 clk = ~clk;

  // Generate words
  logic [15:0] gen_word;

  halsum_prbs_gen u_gen (
    .clk_i (clk),
    .rst_ni(rst_n),
    .word_o(gen_word)
  );

  // Check words
  logic        check_enable = 1'b0;
  logic        check_clear = 1'b0;
  logic [15:0] check_word = '0;
  logic        check_started;
  logic [15:0] check_errors;
  logic [15:0] check_words;

  halsum_prbs_check u_check (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .enable_i (check_enable),
    .clear_i  (check_clear),
    .word_i   (check_word),
    .started_o(check_started),
    .errors_o (check_errors),
    .checked_o(check_words)
  );

  // Take the transmit stream from the whole logic
  logic        ck_q = 1'b0;
  logic        clk_w = 1'b0;
  logic [3:0]  d;
  logic        idle;
  logic [5:0]  w;
  logic [5:0]  os_e;
  logic [5:0]  os_o;
  logic [1:0]  far_mode;
  logic [15:0] rdata;
  logic [15:0] reg_rdata;

  // Run ck_q and clk_w from one source, rising together
  initial begin
    forever begin
      for (int phase = 0; phase < 4; phase++) begin
        ck_q = 1'b1;
        if (phase == 0) begin
          clk_w = 1'b1;
        end else if (phase == 2) begin
          clk_w = 1'b0;
        end
        #2000 ck_q = 1'b0;
        #2000;
      end
    end
  end

  halsum_logic u_logic (
    .clk_w_i    (clk_w),
    .rst_ni     (rst_n),
    .ck_q_i     (ck_q),
    .d_o        (d),
    .ck4_i      (ck_q),
    .q_i        (4'b0),
    .idle_o     (idle),
    .w_o        (w),
    .os_e_o     (os_e),
    .os_o_o     (os_o),
    .deskew_o   (),
    .far_mode_o (far_mode),
    .wdata_i    (16'h0),
    .rdata_o    (rdata),
    .reg_we_i   (1'b0),
    .reg_addr_i (5'h0),
    .reg_wdata_i(16'h0),
    .reg_rdata_o(reg_rdata)
  );

  // Feed the checker one word per clock
  task automatic feed(logic [15:0] word);
    check_word = word;
    @(posedge clk);
    #1000;
  endtask

  initial begin
    logic [6:0]  history;
    logic [15:0] word;
    int unsigned mismatches;
    int unsigned first_repeat;
    int unsigned errors_before;
    int unsigned serial_bits;
    bit          serial [512];
    int unsigned plain_fail;
    int unsigned inverted_fail;

    // Build the serial reference
    history = PrbsSeed;
    for (int n = 0; n < StreamBits; n++) begin
      reference[n] = history[0] ^ history[1];
      history = {reference[n], history[6:1]};
    end

    $display("prbs_tb: PRBS7 from seed 7'h%h, first word 16'h%h", PrbsSeed, PrbsFirstWord);
    report("first word from the recurrence", reference_word(0) == PrbsFirstWord,
           $sformatf("16'h%h", reference_word(0)));
    report("first word differs from the known word", PrbsFirstWord != KnownWord, "");

    // Compare the generator with the recurrence
    repeat (3) @(posedge clk);
    #3000 rst_n = 1'b1;
    mismatches = 0;
    first_repeat = 0;
    for (int c = 0; c < 300; c++) begin
      if (gen_word != reference_word(c)) begin
        mismatches++;
      end
      if (c > 0 && first_repeat == 0 && gen_word == reference_word(0)) begin
        first_repeat = c;
      end
      @(posedge clk);
      #1000;
    end
    report("generator words against the recurrence", mismatches == 0,
           $sformatf("%0d of 300 words differ", mismatches));
    report("generator period is 127 words", first_repeat == PrbsPeriod,
           $sformatf("first repeat after %0d words", first_repeat));

    // Collect the transmit stream on d_o, bit 0 of each group first
    // Wait for the serialiser to run, then collect 512 bits on ck_q.
    repeat (8) @(posedge clk_w);
    @(posedge ck_q);
    for (int n = 0; n < 512; n += 4) begin
      @(posedge ck_q);
      #100;
      for (int i = 0; i < 4; i++) begin
        serial[n + i] = d[i];
      end
    end
    plain_fail = 0;
    inverted_fail = 0;
    for (int n = 7; n < 512; n++) begin
      if (serial[n] != (serial[n-7] ^ serial[n-6])) begin
        plain_fail++;
      end
      if (serial[n] != !(serial[n-7] ^ serial[n-6])) begin
        inverted_fail++;
      end
    end
    report("transmit bits fail the plain recurrence", plain_fail == 505,
           $sformatf("%0d of 505 bits fail it", plain_fail));
    report("transmit bits follow the inverted recurrence", inverted_fail == 0,
           $sformatf("%0d of 505 bits break it", inverted_fail));

    // Wait in the checker for the PRBS's first word
    check_enable = 1'b1;
    repeat (5) feed(KnownWord);
    report("checker idle on the known word", !check_started && check_words == 0,
           $sformatf("started %0b, %0d words checked", check_started, check_words));
    for (int c = 0; c < 500; c++) begin
      feed(reference_word(c));
    end
    report("clean PRBS counts no errors", check_errors == 0 && check_words == 500,
           $sformatf("%0d errors in %0d words", check_errors, check_words));

    // Flip three single bits
    for (int c = 500; c < 600; c++) begin
      word = reference_word(c);
      if (c == 510 || c == 550) begin
        word[3] = ~word[3];
      end
      if (c == 590) begin
        word[15] = ~word[15];
      end
      feed(word);
    end
    report("three flipped bits count three errors", check_errors == 3,
           $sformatf("%0d errors", check_errors));

    // Slip the stream by one bit
    errors_before = int'(check_errors);
    for (int c = 600; c < 700; c++) begin
      for (int i = 0; i < 16; i++) begin
        word[i] = reference[(16 * c + i + 1) % StreamBits];
      end
      feed(word);
    end
    report("one-bit slip keeps counting errors", int'(check_errors) - errors_before > 600,
           $sformatf("%0d errors in 100 words", int'(check_errors) - errors_before));

    // Feed inverted PRBS, as the local echo would give
    check_clear = 1'b1;
    feed(16'h0);
    check_clear = 1'b0;
    check_enable = 1'b0;
    feed(16'h0);
    check_enable = 1'b1;
    repeat (3) feed(KnownWord);
    for (int c = 0; c < 100; c++) begin
      feed(~reference_word(c));
    end
    report("inverted PRBS in phase never starts the checker",
           !check_started && check_errors == 0 && check_words == 0,
           $sformatf("%0d errors in %0d words", check_errors, check_words));

    check_clear = 1'b1;
    feed(16'h0);
    check_clear = 1'b0;
    check_enable = 1'b0;
    feed(16'h0);
    check_enable = 1'b1;
    for (int c = 37; c < 137; c++) begin
      feed(~reference_word(c));
    end
    report("inverted PRBS at another phase never starts the checker",
           !check_started && check_errors == 0 && check_words == 0,
           $sformatf("%0d errors in %0d words", check_errors, check_words));

    // Start on a known word with an error, then on a first PRBS word with one
    check_enable = 1'b0;
    feed(16'h0);
    check_enable = 1'b1;
    repeat (4) feed(KnownWord);
    feed(KnownWord ^ 16'h0100);
    for (int c = 0; c < 200; c++) begin
      feed(reference_word(c));
    end
    report("error in the last known word does not start the check",
           check_errors == 0 && check_words == 200,
           $sformatf("%0d errors in %0d words", check_errors, check_words));

    check_clear = 1'b1;
    feed(16'h0);
    check_clear = 1'b0;
    check_enable = 1'b0;
    feed(16'h0);
    check_enable = 1'b1;
    repeat (5) feed(KnownWord);
    feed(reference_word(0) ^ 16'h0020);
    for (int c = 1; c < 200; c++) begin
      feed(reference_word(c));
    end
    report("error in the first PRBS word starts the check", check_errors == 1 && check_words == 200,
           $sformatf("%0d errors in %0d words", check_errors, check_words));

    // Saturate the error count
    for (int c = 0; c < 4200; c++) begin
      feed(~u_check.expected);
    end
    report("error count saturates", check_errors == 16'hFFFF,
           $sformatf("16'h%h", check_errors));

    verdict();
    $finish;
  end

endmodule
