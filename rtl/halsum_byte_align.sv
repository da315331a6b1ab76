// Byte alignment search

module halsum_byte_align
  import halsum_pkg::*;
#(
  parameter int unsigned Bits = 8
) (
  input  logic                 clk_i,
  input  logic                 rst_ni,
  input  logic                 start_i,
  input  logic [Bits-1:0][15:0] word_i,
  output logic                 done_o,
  output logic [Bits-1:0]      found_o,
  output logic [Bits-1:0]      fail_o,
  output logic [Bits-1:0][1:0] delay_o
);

  localparam int unsigned CountWidth = $clog2(Bits + 1);

  typedef enum logic [2:0] {
    ByteIdle,
    ByteSkip,
    ByteListen,
    ByteJudge,
    ByteDone
  } byte_state_e;

  byte_state_e            state_q;
  logic [5:0]             words_q;
  logic [Bits-1:0]        armed_q;
  logic [Bits-1:0]        found_q;
  logic [Bits-1:0][5:0]   arrival_q;
  logic [Bits-1:0]        fail_q;
  logic [Bits-1:0][1:0]   delay_q;

  logic [Bits-1:0]        is_mark;
  logic [Bits-1:0]        is_space;
  logic [5:0]             window_start;
  logic [Bits-1:0]        in_window;
  logic [Bits-1:0][1:0]   delay;

  // Recognise the mark and its complement within 2 bits
  always_comb begin
    for (int b = 0; b < Bits; b++) begin
      is_mark[b]  = popcount16(word_i[b] ^ KnownWord) <= 5'd2;
      is_space[b] = popcount16(word_i[b] ^ ~KnownWord) <= 5'd2;
    end
  end

  // Keep the three-word window that holds the most bits
  // Every window worth taking starts at some bit's arrival, so only those are tried, the
  // lowest bit first on a tie.
  always_comb begin
    logic [CountWidth-1:0] count;
    logic [CountWidth-1:0] best;
    logic [5:0]            latest;
    logic [5:0]            after;
    best         = '0;
    window_start = arrival_q[0];
    for (int c = 0; c < Bits; c++) begin
      count = '0;
      for (int b = 0; b < Bits; b++) begin
        after = arrival_q[b] - arrival_q[c];
        if (arrival_q[b] >= arrival_q[c] && after <= 6'(ByteDelayWords)) begin
          count = count + 1'b1;
        end
      end
      if (count > best) begin
        best         = count;
        window_start = arrival_q[c];
      end
    end

    // Delay each bit up to the latest one in_window the window
    latest = window_start;
    for (int b = 0; b < Bits; b++) begin
      after     = arrival_q[b] - window_start;
      in_window[b] = arrival_q[b] >= window_start && after <= 6'(ByteDelayWords);
      if (in_window[b] && arrival_q[b] > latest) begin
        latest = arrival_q[b];
      end
    end
    for (int b = 0; b < Bits; b++) begin
      after    = latest - arrival_q[b];
      delay[b] = in_window[b] ? after[1:0] : 2'd0;
    end
  end

  // Arm each bit on the complement, then note the word clock of its first mark
  // The known words of word alignment may still be in the pipeline when the step starts, so a
  // mark counts only after its bit has shown the complement.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= ByteIdle;
      words_q   <= '0;
      armed_q   <= '0;
      found_q   <= '0;
      arrival_q <= '0;
      fail_q    <= '0;
      delay_q   <= '0;
    end else if (start_i) begin
      state_q   <= ByteSkip;
      words_q   <= '0;
      armed_q   <= '0;
      found_q   <= '0;
      arrival_q <= '0;
      fail_q    <= '0;
      delay_q   <= '0;
    end else begin
      unique case (state_q)
        ByteSkip: begin
          words_q <= words_q + 6'd1;
          if (words_q == 6'(DecisionSkip - 1)) begin
            state_q <= ByteListen;
            words_q <= '0;
          end
        end
        ByteListen: begin
          words_q <= words_q + 6'd1;
          for (int b = 0; b < Bits; b++) begin
            if (is_space[b]) begin
              armed_q[b] <= 1'b1;
            end
            if (armed_q[b] && !found_q[b] && is_mark[b]) begin
              found_q[b]   <= 1'b1;
              arrival_q[b] <= words_q;
            end
          end
          if (&found_q) begin
            state_q <= ByteJudge;
          end
        end
        ByteJudge: begin
          state_q <= ByteDone;
          fail_q  <= ~in_window;
          delay_q <= delay;
        end
        default: begin
        end
      endcase
    end
  end

  assign done_o  = state_q == ByteDone;
  assign found_o = found_q;
  assign fail_o  = fail_q;
  assign delay_o = delay_q;

endmodule
