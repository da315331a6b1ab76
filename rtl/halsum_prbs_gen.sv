// PRBS7 word generator

module halsum_prbs_gen
  import halsum_pkg::*;
#(
  parameter logic [6:0] Seed = PrbsSeed
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  output logic [15:0] word_o
);

  logic [15:0] word_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= prbs7_word(Seed);
    end else begin
      word_q <= prbs7_word(word_q[15:9]);
    end
  end

  assign word_o = word_q;

endmodule
