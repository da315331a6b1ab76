// Sent bits behind each read word

module halsum_tx_history (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] tx_word_i,
  input  logic [15:0] tx_next_i,
  input  logic [15:0] tx_after_i,
  input  logic [6:0]  lag_i,
  output logic [17:0] sent_o
);

  logic [111:0] history_q;
  logic [159:0] bits;
  logic [7:0]   first;
  logic [17:0]  sent_q;

  // Keep seven sent words
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
    end else begin
      history_q <= {tx_word_i, history_q[111:16]};
    end
  end

  // Pick the sent bits behind the next read word
  // The window is picked one word clock ahead and registered, which keeps the shifter out of
  // the counting paths. bits[j] is the sent bit 127 - j positions before bit 15 of the current
  // tx word. Read bit i of the next word answers the sent bit lag_i positions earlier than
  // itself, and sent_o[k] belongs to read bit k - 1, so sent_o[0] and sent_o[17] are the
  // neighbours across the word edges. A lag taken modulo the PRBS period picks the same bits
  // as the real one while PRBS7 runs.
  assign bits  = {tx_after_i, tx_next_i, tx_word_i, history_q};
  assign first = 8'd127 - {1'b0, lag_i};

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sent_q <= '0;
    end else begin
      sent_q <= bits[first +: 18];
    end
  end

  assign sent_o = sent_q;

endmodule
