// 16:4 serialiser

module halsum_ser16to4 (
  input  logic        ck_q_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  input  logic        word_toggle_i,
  output logic [3:0]  d_o
);

  logic       toggle_q;
  logic       toggle_seen_q;
  logic       load;
  logic [3:0] d_q;
  logic [11:0] rest_q;

  // Find the word edge
  // word_toggle_i flips on every clk_w edge. clk_w and ck_q come from one source with aligned
  // rising edges, so the toggle is sampled as an ordinary 4 ns synchronous path and seen one
  // ck_q edge after the word changed. The word itself is taken one edge later still, which
  // leaves it 8 ns of setup and 8 ns of hold against clk_w.
  assign load = toggle_q ^ toggle_seen_q;

  always_ff @(posedge ck_q_i or negedge rst_ni) begin
    if (!rst_ni) begin
      toggle_q      <= 1'b0;
      toggle_seen_q <= 1'b0;
    end else begin
      toggle_q      <= word_toggle_i;
      toggle_seen_q <= toggle_q;
    end
  end

  // Shift out four groups, bit 0 first
  always_ff @(posedge ck_q_i or negedge rst_ni) begin
    if (!rst_ni) begin
      d_q    <= '0;
      rest_q <= '0;
    end else if (load) begin
      d_q    <= word_i[3:0];
      rest_q <= word_i[15:4];
    end else begin
      d_q    <= rest_q[3:0];
      rest_q <= {4'b0, rest_q[11:4]};
    end
  end

  assign d_o = d_q;

endmodule
