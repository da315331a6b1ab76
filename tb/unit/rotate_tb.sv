// Rotation and word alignment bench

`timescale 1ps / 1ps

module rotate_tb;

  import halsum_pkg::*;

  localparam string BenchName = "rotate_tb";
  `include "unit_bench.svh"

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] word = '0;
  logic [15:0] prev = '0;
  logic [3:0]  rotation = '0;
  logic [15:0] rotated;
  logic        start = 1'b0;
  logic        done;
  logic [3:0]  found;

  halsum_rotate u_rotate (
    .word_i    (word),
    .prev_i    (prev),
    .rotation_i(rotation),
    .word_o    (rotated)
  );

  halsum_align u_align (
    .clk_i     (clk),
    .rst_ni    (rst_n),
    .start_i   (start),
    .rx_word_i (word),
    .rx_prev_i (prev),
    .done_o    (done),
    .rotation_o(found)
  );

  always #8000 clk = ~clk;

  // Send a serial stream of read bits word by word
  bit stream [8192];

  task automatic send_word(int unsigned index);
    prev = word;
    for (int i = 0; i < 16; i++) begin
      word[i] = stream[16 * index + i];
    end
  endtask

  // Fill the stream with known words at a bit offset, after some PRBS-like bits
  task automatic fill_known(int unsigned offset, int unsigned lead_bits, int unsigned seed,
                            int error_bit);
    for (int n = 0; n < 8192; n++) begin
      if (n < lead_bits) begin
        stream[n] = 1'($urandom(seed + n));
      end else begin
        stream[n] = KnownWord[(n - lead_bits + 16 - offset) % 16];
      end
    end
    if (error_bit >= 0) begin
      stream[error_bit] = ~stream[error_bit];
    end
  endtask

  // Run alignment and report the word clocks it took
  task automatic align_case(string name, int unsigned offset, int unsigned lead_bits,
                            int error_bit, bit expect_done);
    int unsigned words;
    logic [15:0] aligned;
    bit          all_known;

    fill_known(offset, lead_bits, 100 + offset, error_bit);
    word = '0;
    send_word(0);
    start = 1'b1;
    @(posedge clk);
    #1000 start = 1'b0;
    words = 0;
    while (!done && words < 64) begin
      words++;
      send_word(words);
      @(posedge clk);
      #1000;
    end

    // Align words with the found rotation
    all_known = 1'b1;
    rotation = found;
    for (int k = 0; k < 8; k++) begin
      send_word(words + 1 + k);
      #1;
      aligned = rotated;
      if (aligned != KnownWord) begin
        all_known = 1'b0;
      end
    end
    if (expect_done) begin
      report(name, done && all_known && found == 4'(offset),
             $sformatf("rotation %0d after %0d word clocks, aligned words known %0b",
                       found, words, all_known));
    end else begin
      report(name, !done, $sformatf("done %0b after %0d word clocks", done, words));
    end
  endtask

  initial begin
    logic [31:0] pair;
    logic [15:0] expected;
    int unsigned bad;
    int unsigned seed;

    // Compare rotations with the bit stream
    seed = 1;
    bad = 0;
    for (int trial = 0; trial < 200; trial++) begin
      word = 16'($urandom(seed + 2 * trial));
      prev = 16'($urandom(seed + 2 * trial + 1));
      pair = {word, prev};
      for (int r = 0; r < 16; r++) begin
        rotation = 4'(r);
        #1;
        for (int i = 0; i < 16; i++) begin
          expected[i] = pair[r + i];
        end
        if (rotated != expected) begin
          bad++;
        end
      end
    end
    report("rotations of 200 word pairs", bad == 0, $sformatf("%0d of 3200 wrong", bad));

    // Check that known word rotations all differ
    bad = 0;
    for (int r = 1; r < 16; r++) begin
      if ($countones(KnownWord ^ ((KnownWord >> r) | (KnownWord << (16 - r)))) < 8) begin
        bad++;
      end
    end
    report("known word rotations differ in 8 bits or more", bad == 0,
           $sformatf("%0d rotations closer", bad));

    // Align at every offset
    repeat (2) @(posedge clk);
    #1000 rst_n = 1'b1;
    for (int offset = 0; offset < 16; offset++) begin
      align_case($sformatf("alignment at bit offset %0d", offset), offset, 80, -1, 1'b1);
    end
    align_case("alignment with a bit error in a known word", 5, 64, 64 + 16 * 2 + 7, 1'b1);
    align_case("no alignment on random bits", 0, 8192, -1, 1'b0);

    verdict();
    $finish;
  end

endmodule
