// Word alignment search

module halsum_align
  import halsum_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [15:0] rx_word_i,
  input  logic [15:0] rx_prev_i,
  output logic        done_o,
  output logic [3:0]  rotation_o
);

  logic        active_q;
  logic        done_q;
  logic [3:0]  rotation_q;
  logic [2:0]  matches_q;
  logic [31:0] pair;
  logic [15:0] hit;
  logic        any_hit;
  logic [3:0]  first_hit;

  // Compare every rotation with the known word
  assign pair = {rx_word_i, rx_prev_i};

  always_comb begin
    any_hit   = 1'b0;
    first_hit = '0;
    for (int r = 15; r >= 0; r--) begin
      hit[r] = pair[r +: 16] == KnownWord;
      if (hit[r]) begin
        any_hit   = 1'b1;
        first_hit = 4'(r);
      end
    end
  end

  // Require the same rotation on consecutive words
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      active_q   <= 1'b0;
      done_q     <= 1'b0;
      rotation_q <= '0;
      matches_q  <= '0;
    end else if (start_i) begin
      active_q  <= 1'b1;
      done_q    <= 1'b0;
      matches_q <= '0;
    end else if (active_q) begin
      if (matches_q != 3'd0 && hit[rotation_q]) begin
        matches_q <= matches_q + 3'd1;
        if (matches_q == 3'(AlignMatches - 1)) begin
          active_q <= 1'b0;
          done_q   <= 1'b1;
        end
      end else if (any_hit) begin
        rotation_q <= first_hit;
        matches_q  <= 3'd1;
      end else begin
        matches_q <= '0;
      end
    end
  end

  assign done_o     = done_q;
  assign rotation_o = rotation_q;

endmodule
