// Echo weight search bench on a linear stand-in

`timescale 1ps / 1ps

module echo_tb;

  import halsum_pkg::*;

  localparam int unsigned MaxWords = 700;

  localparam string BenchName = "echo_tb";
  `include "unit_bench.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] rx_word = '0;
  logic [17:0] sent = '0;
  logic        done;
  logic        range_flag;
  logic [5:0]  weight;

  halsum_echo_lms dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .start_i  (start),
    .rx_word_i(rx_word),
    .sent_i   (sent),
    .done_o   (done),
    .range_o  (range_flag),
    .weight_o (weight)
  );

  always #8000 clk = ~clk;

  // Slice the residual echo, proportional to the weight error and signed by the sent bit
  // Offset, noise, a large disturbance of random sign on bits next to a transition and a term
  // of the previous sent bit are added. With previous_mv set, best is the best code over every
  // bit, bits equal to both neighbours alone would move it by previous_mv / mv_per_code, and
  // the case asks for the exact code.
  task automatic echo_case(string name, real best, real mv_per_code, real offset_mv,
                           real noise_mv, real edge_mv, int unsigned delay_bits,
                           bit expect_range, bit trace, real previous_mv = 0.0);
    logic [6:0]  history;
    bit          sent_bits [16 * MaxWords + 32];
    logic [5:0]  weights [MaxWords];
    int          source;
    int          n;
    real         level;
    int unsigned words;
    int          target;
    bit          ok;
    string       codes;

    history = 7'h3B;
    for (int k = 0; k < 16 * MaxWords + 32; k++) begin
      sent_bits[k] = !(history[0] ^ history[1]);
      history = {!sent_bits[k], history[6:1]};
    end

    words = 0;
    codes = "";
    for (int c = 0; c < MaxWords; c++) begin
      weights[c] = c == 0 ? EchoNominal : weight;
      if (c > 1 && weight != weights[c-1]) begin
        codes = {codes, $sformatf(" %0d", weight)};
      end
      for (int k = 0; k < 18; k++) begin
        sent[k] = sent_bits[16 * c + k + 15];
      end
      for (int i = 0; i < 16; i++) begin
        n = 16 * c + i + 16;
        source = (16 * c + i - int'(delay_bits)) / 16;
        level = (best - real'(16 * c + i < delay_bits ? EchoNominal : weights[source])) *
                mv_per_code * (sent_bits[n] ? 1.0 : -1.0) + offset_mv +
                noise_mv * noise(n + delay_bits * 13) +
                previous_mv * (sent_bits[n-1] ? 1.0 : -1.0);
        if (sent_bits[n] != sent_bits[n-1] || sent_bits[n] != sent_bits[n+1]) begin
          level += edge_mv * (noise(n * 3 + 1) > 0.0 ? 1.0 : -1.0);
        end
        rx_word[i] = level > 0.0;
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

    target = $rtoi(best + 0.5);
    target = target < 0 ? 0 : target > 63 ? 63 : target;
    if (expect_range) begin
      ok = done && range_flag;
    end else if (previous_mv != 0.0) begin
      ok = done && !range_flag && int'(weight) == target && words <= EchoTimeout;
    end else begin
      ok = done && !range_flag && int'(weight) >= target - 1 && int'(weight) <= target + 1 &&
           words <= EchoTimeout;
    end
    report(name, ok, $sformatf("w %0d for %.1f, range %0b, %0d updates, %0d word clocks",
                               weight, best, range_flag, dut.updates_q, words));
    if (trace) begin
      $display("echo_tb:   codes after each change:%s", codes);
    end
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #1000 rst_n = 1'b1;

    $display("echo_tb: decisions reach the search 80 to 96 bits after the weight is set");
    echo_case("best 47.3, 5 word clocks late", 47.3, 3.5, 0.0, 2.0, 0.0, 80, 1'b0, 1'b1);
    echo_case("best 40.6, 6 word clocks late", 40.6, 3.5, 2.0, 2.0, 0.0, 96, 1'b0, 1'b0);
    echo_case("best 55.2, 40 mV at transitions", 55.2, 3.5, -2.0, 2.0, 40.0, 88, 1'b0, 1'b0);
    echo_case("best 30.5, 3 mV offset, 3 mV noise", 30.5, 3.5, 3.0, 3.0, 30.0, 90, 1'b0, 1'b1);
    echo_case("best 20.2, far from the start", 20.2, 3.5, 0.0, 2.0, 30.0, 96, 1'b0, 1'b0);
    echo_case("best 62.4, near the top", 62.4, 3.5, 0.0, 2.0, 30.0, 84, 1'b0, 1'b0);
    echo_case("best 8.0, small gain", 8.0, 2.0, 1.0, 2.0, 20.0, 88, 1'b0, 1'b0);
    echo_case("echo beyond the replica (best 72)", 72.0, 3.5, 0.0, 2.0, 30.0, 88, 1'b1, 1'b1);
    echo_case("best below zero (-6)", -6.0, 3.5, 0.0, 2.0, 30.0, 88, 1'b1, 1'b0);
    echo_case("best 43.0, previous bit +2.4 mV", 43.0, 4.5, 0.0, 1.5, 0.0, 88, 1'b0, 1'b1, 2.4);
    echo_case("best 44.0, previous bit -2.4 mV", 44.0, 4.5, 0.0, 1.5, 0.0, 88, 1'b0, 1'b1, -2.4);
    echo_case("best 40.0, previous bit +2.4 mV", 40.0, 4.5, 1.0, 1.5, 0.0, 96, 1'b0, 1'b0, 2.4);

    verdict();
    $finish;
  end

endmodule
