// Word rotation

module halsum_rotate (
  input  logic [15:0] word_i,
  input  logic [15:0] prev_i,
  input  logic [3:0]  rotation_i,
  output logic [15:0] word_o
);

  logic [31:0] pair;

  assign pair   = {word_i, prev_i};
  assign word_o = pair[{1'b0, rotation_i} +: 16];

endmodule
