// Sent bits behind each read word

module halsum_tx_history (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] tx_word_i,
  input  logic [15:0] tx_next_i,
  input  logic [6:0]  lag_i,
  output logic [17:0] sent_o
);

  logic [127:0] history_q;
  logic [159:0] bits;
  logic [7:0]   first;

  // Keep eight sent words
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
    end else begin
      history_q <= {tx_word_i, history_q[127:16]};
    end
  end

  // Pick the sent bits behind the read word
  // bits[j] is the sent bit 128 - j positions before bit 0 of the current tx word, and read
  // bit i answers the sent bit lag_i positions earlier than itself. sent_o[k] belongs to read
  // bit k - 1, so sent_o[0] and sent_o[17] are the neighbours across the word edges. A lag
  // taken modulo the PRBS period picks the same bits as the real one while PRBS7 runs.
  assign bits   = {tx_next_i, tx_word_i, history_q};
  assign first  = 8'd127 - {1'b0, lag_i};
  assign sent_o = bits[first +: 18];

endmodule
