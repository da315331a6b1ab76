// Loopback lag search bench

`timescale 1ps / 1ps

module lag_tb;

  import halsum_pkg::*;

  localparam int unsigned StreamWords = 400;

  typedef enum int {
    Clean,
    RandomAtTransitions,
    SkewedAtTransitions,
    RandomErrors
  } corruption_e;

  localparam string BenchName = "lag_tb";
  `include "unit_bench.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [15:0] rx_word = '0;
  logic [15:0] tx_word = '0;
  logic        done;
  logic [6:0]  lag;

  halsum_lag_search dut (
    .clk_i    (clk),
    .rst_ni   (rst_n),
    .start_i  (start),
    .rx_word_i(rx_word),
    .tx_word_i(tx_word),
    .done_o   (done),
    .lag_o    (lag)
  );

  always #8000 clk = ~clk;

  bit sent [16 * StreamWords];
  bit received [16 * StreamWords];

  // Make the sent stream, inverted PRBS7 from an arbitrary state
  task automatic make_sent(logic [6:0] state);
    logic [6:0] history;
    bit         bit_value;
    history = state;
    for (int n = 0; n < 16 * StreamWords; n++) begin
      bit_value = history[0] ^ history[1];
      history = {bit_value, history[6:1]};
      sent[n] = !bit_value;
    end
  endtask

  // Delay the sent bits into the read stream and spoil decisions at transitions
  task automatic make_received(int unsigned delay, corruption_e corruption, int unsigned seed);
    int unsigned source;
    bit          transition;
    for (int n = 0; n < 16 * StreamWords; n++) begin
      if (n < delay + 1) begin
        received[n] = 1'($urandom(seed + n));
        continue;
      end
      source = n - delay;
      transition = sent[source] != sent[source - 1];
      received[n] = sent[source];
      unique case (corruption)
        RandomAtTransitions: begin
          if (transition) begin
            received[n] = 1'($urandom(seed + n));
          end
        end
        SkewedAtTransitions: begin
          if (transition) begin
            received[n] = n % 2 == 0 ? sent[source - 1] : 1'($urandom(seed + n));
          end
        end
        RandomErrors: begin
          if ($urandom(seed + 3 * n) % 100 < 5) begin
            received[n] = !received[n];
          end
        end
        default: begin
        end
      endcase
    end
  endtask

  task automatic lag_case(int unsigned delay, corruption_e corruption, logic [6:0] state);
    int unsigned expected;
    int unsigned words;
    bit          ok;

    make_sent(state);
    make_received(delay, corruption, delay * 31 + corruption);
    expected = delay % PrbsPeriod;

    // Start once the delayed stream has begun
    words = 0;
    for (int c = 0; c < StreamWords; c++) begin
      for (int i = 0; i < 16; i++) begin
        tx_word[i] = sent[16 * c + i];
        rx_word[i] = received[16 * c + i];
      end
      start = c == 12;
      @(posedge clk);
      #1000;
      if (c > 12 && !done) begin
        words++;
      end
      if (done && c > 12) begin
        break;
      end
    end
    start = 1'b0;

    // A decision taken in the crossing belongs to either bit, so both lags are right there
    if (corruption == SkewedAtTransitions || corruption == RandomAtTransitions) begin
      ok = lag == 7'(expected) || lag == 7'((delay + 1) % PrbsPeriod);
    end else begin
      ok = lag == 7'(expected);
    end
    report($sformatf("delay %0d bits, %s", delay, corruption.name()), ok && done,
           $sformatf("lag %0d for %0d, %0d of 127 agree, %0d word clocks",
                     lag, expected, dut.best_q, words + 1));
  endtask

  initial begin
    repeat (2) @(posedge clk);
    #1000 rst_n = 1'b1;

    $display("lag_tb: read bits are the sent bits delayed, lag expected modulo 127");
    $display("lag_tb: with decisions spoilt at transitions the lag may also be one more");
    lag_case(96, Clean, 7'h7F);
    lag_case(100, Clean, 7'h11);
    lag_case(113, Clean, 7'h35);
    lag_case(126, Clean, 7'h7F);
    lag_case(127, Clean, 7'h23);
    lag_case(128, Clean, 7'h01);
    lag_case(140, Clean, 7'h50);
    lag_case(100, RandomAtTransitions, 7'h7F);
    lag_case(131, RandomAtTransitions, 7'h3C);
    lag_case(150, RandomAtTransitions, 7'h0F);
    lag_case(105, SkewedAtTransitions, 7'h7F);
    lag_case(122, SkewedAtTransitions, 7'h44);
    lag_case(117, RandomErrors, 7'h7F);

    verdict();
    $finish;
  end

endmodule
