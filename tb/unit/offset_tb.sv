// Offset search bench on a threshold stand-in

`timescale 1ps / 1ps

module offset_tb;

  import halsum_pkg::*;

  localparam real LsbMv = 3.0;
  localparam int unsigned MaxWords = 400;

  localparam string BenchName = "offset_tb";
  `include "unit_bench.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        every = 1'b0;
  logic [15:0] rx_word = '0;
  logic [15:0] sent = '0;
  logic        done;
  logic        range_flag;
  logic [5:0]  code_even;
  logic [5:0]  code_odd;

  halsum_offset_sar dut (
    .clk_i      (clk),
    .rst_ni     (rst_n),
    .start_i    (start),
    .every_i    (every),
    .rx_word_i  (rx_word),
    .sent_i     (sent),
    .done_o     (done),
    .range_o    (range_flag),
    .code_even_o(code_even),
    .code_odd_o (code_odd)
  );

  always #8000 clk = ~clk;

  function automatic int signed_code(logic [5:0] code);
    return int'($signed(code));
  endfunction

  // Slice offset, residual echo with the sign of the sent bit, trim and noise
  // stuck is -1 for a working slicer, else the level it is stuck at.
  task automatic offset_case(string name, real offset_even_mv, real offset_odd_mv,
                             real residual_mv, real noise_mv, int unsigned delay_bits,
                             int stuck_even, int stuck_odd, bit expect_range,
                             bit expect_miss = 1'b0, bit every_decision = 1'b0);
    logic [6:0]  history;
    bit          sent_bits [16 * MaxWords];
    logic [5:0]  even_codes [MaxWords];
    logic [5:0]  odd_codes [MaxWords];
    int          source;
    int          code;
    real         level;
    int unsigned words;
    int          expect_even;
    int          expect_odd;
    int          got_even;
    int          got_odd;
    bit          ok;

    every = every_decision;
    history = 7'h5A;
    for (int n = 0; n < 16 * MaxWords; n++) begin
      sent_bits[n] = !(history[0] ^ history[1]);
      history = {!sent_bits[n], history[6:1]};
    end

    words = 0;
    for (int c = 0; c < MaxWords; c++) begin
      even_codes[c] = code_even;
      odd_codes[c] = code_odd;
      for (int i = 0; i < 16; i++) begin
        sent[i] = sent_bits[16 * c + i];
        source = (16 * c + i - int'(delay_bits)) / 16;
        if (16 * c + i < delay_bits) begin
          code = 0;
        end else if (i % 2 == 0) begin
          code = signed_code(even_codes[source]);
        end else begin
          code = signed_code(odd_codes[source]);
        end
        level = (i % 2 == 0 ? offset_even_mv : offset_odd_mv) +
                (sent[i] ? residual_mv : -residual_mv) + real'(code) * LsbMv +
                noise_mv * noise(16 * c + i + delay_bits * 7);
        rx_word[i] = level > 0.0;
        if (i % 2 == 0 && stuck_even >= 0) begin
          rx_word[i] = 1'(stuck_even);
        end
        if (i % 2 == 1 && stuck_odd >= 0) begin
          rx_word[i] = 1'(stuck_odd);
        end
      end
      start = c == 0;
      @(posedge clk);
      #1000;
      if (c > 0 && done) begin
        break;
      end
      words++;
    end
    start = 1'b0;

    expect_even = $rtoi(-offset_even_mv / LsbMv + (offset_even_mv > 0.0 ? -0.5 : 0.5));
    expect_odd = $rtoi(-offset_odd_mv / LsbMv + (offset_odd_mv > 0.0 ? -0.5 : 0.5));
    expect_even = stuck_even == 1 ? -32 : stuck_even == 0 ? 31 : expect_even;
    expect_odd = stuck_odd == 1 ? -32 : stuck_odd == 0 ? 31 : expect_odd;
    expect_even = expect_even < -32 ? -32 : expect_even > 31 ? 31 : expect_even;
    expect_odd = expect_odd < -32 ? -32 : expect_odd > 31 ? 31 : expect_odd;
    got_even = signed_code(code_even);
    got_odd = signed_code(code_odd);

    ok = done && range_flag == expect_range;
    if (stuck_even < 0 || !expect_range) begin
      ok &= got_even >= expect_even - 1 && got_even <= expect_even + 1;
    end
    if (stuck_odd < 0 || !expect_range) begin
      ok &= got_odd >= expect_odd - 1 && got_odd <= expect_odd + 1;
    end
    // Decisions later than the skip covers must spoil the search
    if (expect_miss) begin
      ok = done && (got_even < expect_even - 1 || got_even > expect_even + 1 ||
                    got_odd < expect_odd - 1 || got_odd > expect_odd + 1);
    end
    report(name, ok,
           $sformatf("even %0d for %0d, odd %0d for %0d, range %0b, %0d word clocks",
                     got_even, expect_even, got_odd, expect_odd, range_flag, words));
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #1000 rst_n = 1'b1;

    $display("offset_tb: decisions reach the search 80 to 96 bits after the code is set");
    offset_case("no offset, 20 mV residual", 0.0, 0.0, 20.0, 1.0, 80, -1, -1, 1'b0);
    offset_case("+25 and -40 mV, 30 mV residual", 25.0, -40.0, 30.0, 2.0, 88, -1, -1, 1'b0);
    offset_case("+60 and -70 mV, 6 word clocks late", 60.0, -70.0, 10.0, 1.0, 96, -1, -1,
                1'b0);
    offset_case("-10 and +5 mV, 45 mV residual, 3 mV noise", -10.0, 5.0, 45.0, 3.0, 90, -1, -1,
                1'b0);
    offset_case("+14 and -24 mV run offset, noise 4 mV", 14.0, -24.0, 12.0, 4.0, 84, -1, -1,
                1'b0);
    offset_case("9 word clocks late, beyond the skip, must miss", 25.0, -40.0, 30.0, 2.0, 144, -1,
                -1, 1'b0, 1'b1);
    offset_case("+120 mV beyond the trim", 120.0, 0.0, 10.0, 1.0, 88, -1, -1, 1'b1);
    offset_case("-110 mV beyond the trim", 0.0, -110.0, 10.0, 1.0, 88, -1, -1, 1'b1);
    offset_case("even slicer stuck at one", 0.0, 10.0, 10.0, 1.0, 88, 1, -1, 1'b1);
    offset_case("odd slicer stuck at zero", -5.0, 0.0, 10.0, 1.0, 88, -1, 0, 1'b1);

    // Search once on every decision, as the idle offset step does with both ends idle
    offset_case("idle, +70 and -30 mV on every decision", 70.0, -30.0, 0.0, 1.0, 88, -1, -1,
                1'b0, 1'b0, 1'b1);
    offset_case("idle, -45 and +12 mV on every decision", -45.0, 12.0, 0.0, 3.0, 96, -1, -1,
                1'b0, 1'b0, 1'b1);
    offset_case("idle, even slicer stuck at one", 0.0, 10.0, 0.0, 1.0, 88, 1, -1, 1'b1, 1'b0,
                1'b1);

    verdict();
    $finish;
  end

endmodule
