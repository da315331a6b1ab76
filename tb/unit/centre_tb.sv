// Read centring engine bench

`timescale 1ps / 1ps

module centre_tb;

  import halsum_pkg::*;

  localparam int unsigned MaxWords = 1024;

  localparam string BenchName = "centre_tb";
  `include "unit_bench.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        enable = 1'b0;
  logic [15:0] rx_word = '0;
  logic [15:0] rx_prev = '0;
  logic        done;
  logic        skew_range;
  logic [5:0]  code;
  logic [63:0] clean;

  halsum_centre dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .start_i  (start),
    .enable_i (enable),
    .rx_word_i(rx_word),
    .rx_tail_i(rx_prev[15:9]),
    .done_o   (done),
    .range_o  (skew_range),
    .code_o   (code),
    .clean_o  (clean)
  );

  always #8000 clk = ~clk;

  // Code in force after each word clock edge of the case
  int code_at [MaxWords];

  // Build the map of clean codes from runs given as first and last code
  function automatic logic [63:0] runs_map(int firsts[$], int lasts[$]);
    logic [63:0] map = '0;
    foreach (firsts[r]) begin
      for (int c = firsts[r]; c <= lasts[r]; c++) begin
        map[c] = 1'b1;
      end
    end
    return map;
  endfunction

  // Scan one map through the engine
  // The word read on edge t carries the decisions made from t - 1 - latency to t - latency
  // word clocks, each under the code in force when it was made. Every third decision under a
  // failing code is inverted, and an inverted stream stands for the write direction's echo.
  task automatic centre_case(string name, logic [63:0] map, int latency_sixteenths,
                             bit inverted, int expect_code, bit expect_map = 1'b1);
    logic [6:0]  state;
    logic [15:0] prbs;
    logic [15:0] word;
    int          words;
    int          decided;
    int          when;
    int          longest_hold;
    int          shortest_hold;
    int          hold;
    bit          ok;
    string       detail;

    rst_n = 1'b0;
    enable = 1'b0;
    start = 1'b0;
    #20000 rst_n = 1'b1;
    @(negedge clk);
    start = 1'b1;
    enable = 1'b1;
    state = PrbsSeed;
    decided = 0;
    words = 0;
    hold = 0;
    longest_hold = 0;
    shortest_hold = 1000;
    foreach (code_at[k]) code_at[k] = 0;

    while (!done && words < MaxWords - 1) begin
      @(posedge clk);
      #1;
      start = 1'b0;
      code_at[words] = int'(code);
      if (words > 0 && code_at[words] != code_at[words - 1] && !done) begin
        if (hold > longest_hold) longest_hold = hold;
        if (hold < shortest_hold && code_at[words - 1] != 0) shortest_hold = hold;
        hold = 0;
      end
      hold++;

      // make the word for the next edge
      prbs = prbs7_word(state);
      state = prbs[15:9];
      for (int i = 0; i < 16; i++) begin
        when = 16 * words - latency_sixteenths + i;
        word[i] = prbs[i] ^ inverted;
        if (when >= 0 && !map[code_at[when / 16]] && decided % 3 == 0) begin
          word[i] = !word[i];
        end
        decided++;
      end
      rx_prev = rx_word;
      rx_word = word;
      words++;
    end

    ok = done && (expect_code < 0 ? skew_range : !skew_range && int'(code) == expect_code);
    ok = ok && ((clean == map) == expect_map) && words <= int'(CentreTimeout);
    ok = ok && longest_hold == int'(CentreCodeWords) && shortest_hold == int'(CentreCodeWords);
    detail = $sformatf("latency %0d/16, %0d word clocks, code %0d, skew_range %0b, map %s",
                       latency_sixteenths, words, code, skew_range,
                       clean == map ? "as sent" : "differs");
    report(name, ok, detail);
  endtask

  initial begin
    int          latency;
    logic [63:0] map;

    $display("centre_tb: %0d codes of %0d word clocks, %0d discarded, tag delay %0d",
             DeskewCodes, CentreCodeWords, CentreDiscardWords, CentreTagDelay);

    // Run every map at the shortest, middle and longest decision pipeline
    for (int k = 0; k < 3; k++) begin
      latency = 48 + 16 * k;
      $display("centre_tb: decisions taken %0d to %0d sixteenths of a word clock after they are made",
               latency, latency + 16);

      centre_case("runs of 3 and 5 codes take the 5", runs_map('{10, 30}, '{12, 34}),
                  latency, 1'b0, 32);
      centre_case("a run of 3 alone raises skew_range", runs_map('{20}, '{22}),
                  latency, 1'b0, -1);
      centre_case("a run of 4 alone is taken", runs_map('{20}, '{23}), latency, 1'b0, 21);
      centre_case("runs of 20 and 21 take the lower", runs_map('{2, 24}, '{21, 44}),
                  latency, 1'b0, 11);
      centre_case("runs of 21 and 20 take the lower", runs_map('{2, 25}, '{22, 44}),
                  latency, 1'b0, 12);
      centre_case("runs of 20 and 22 take the 22", runs_map('{2, 24}, '{21, 45}),
                  latency, 1'b0, 34);
      centre_case("runs of 22 and 20 take the 22", runs_map('{2, 26}, '{23, 45}),
                  latency, 1'b0, 12);
      centre_case("runs of 10, 11 and 12 from code 0 take the 11",
                  runs_map('{0, 11, 23}, '{9, 21, 34}), latency, 1'b0, 16);
      centre_case("a run up to code 63 is taken", runs_map('{5, 40}, '{20, 63}),
                  latency, 1'b0, 51);
      centre_case("every code clean", runs_map('{0}, '{63}), latency, 1'b0, 31);
      centre_case("no code clean", '0, latency, 1'b0, -1);
      centre_case("inverted PRBS7 fails every code", runs_map('{0}, '{63}), latency, 1'b1, -1,
                  1'b0);
    end

    // Show that the bench sees decisions counted under the wrong code
    map = runs_map('{10, 30}, '{12, 34});
    centre_case("a pipeline of 2 word clocks is seen", map, 32, 1'b0, 31, 1'b0);
    centre_case("a pipeline of 6 word clocks is seen", map, 96, 1'b0, 32, 1'b0);

    verdict();
    $finish;
  end

endmodule
