// PRBS7 read checker

module halsum_prbs_check
  import halsum_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        clear_i,
  input  logic [15:0] word_i,
  output logic        started_o,
  output logic [15:0] errors_o,
  output logic [15:0] checked_o
);

  logic        started_q;
  logic [6:0]  reference_q;
  logic [15:0] expected;
  logic        check;
  logic [16:0] errors_sum;
  logic [16:0] checked_sum;
  logic [15:0] errors_q;
  logic [15:0] checked_q;

  // Start on the first word within 2 bits of the PRBS's first word
  // The known word lies 9 bits from it, so a known word with a bit error cannot start the
  // check one word early. The reference starts from the seed there and then runs on by
  // itself. It never reloads from the received bits, so it cannot lock onto the local echo.
  assign check    = enable_i && (started_q || popcount16(word_i ^ PrbsFirstWord) <= 5'd2);
  assign expected = started_q ? prbs7_word(reference_q) : PrbsFirstWord;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      started_q   <= 1'b0;
      reference_q <= '0;
    end else if (!enable_i) begin
      started_q   <= 1'b0;
    end else if (check) begin
      started_q   <= 1'b1;
      reference_q <= expected[15:9];
    end
  end

  // Count bit errors and words, saturating
  assign errors_sum  = {1'b0, errors_q} + 17'(popcount16(word_i ^ expected));
  assign checked_sum = {1'b0, checked_q} + 17'd1;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_q  <= '0;
      checked_q <= '0;
    end else if (clear_i) begin
      errors_q  <= '0;
      checked_q <= '0;
    end else if (check) begin
      errors_q  <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
      checked_q <= checked_sum[16] ? 16'hFFFF : checked_sum[15:0];
    end
  end

  assign started_o = started_q;
  assign errors_o  = errors_q;
  assign checked_o = checked_q;

endmodule
