// Halsum byte logic

module halsum_byte_logic (
  input  logic         clk_w_i,
  input  logic         rst_ni,
  input  logic         ck_q_i,
  output logic [31:0]  d_o,
  input  logic [7:0]   ck4_i,
  input  logic [31:0]  q_i,
  output logic         idle_o,
  output logic [47:0]  w_o,
  output logic [47:0]  os_e_o,
  output logic [47:0]  os_o_o,
  output logic [47:0]  deskew_o,
  output logic [1:0]   far_mode_o,
  input  logic [127:0] wdata_i,
  output logic [127:0] rdata_o,
  input  logic         reg_we_i,
  input  logic [4:0]   reg_addr_i,
  input  logic [15:0]  reg_wdata_i,
  output logic [15:0]  reg_rdata_o
);

  halsum_logic #(
    .Bits(8)
  ) u_logic (
    .clk_w_i    (clk_w_i),
    .rst_ni     (rst_ni),
    .ck_q_i     (ck_q_i),
    .d_o        (d_o),
    .ck4_i      (ck4_i),
    .q_i        (q_i),
    .idle_o     (idle_o),
    .w_o        (w_o),
    .os_e_o     (os_e_o),
    .os_o_o     (os_o_o),
    .deskew_o   (deskew_o),
    .far_mode_o (far_mode_o),
    .wdata_i    (wdata_i),
    .rdata_o    (rdata_o),
    .reg_we_i   (reg_we_i),
    .reg_addr_i (reg_addr_i),
    .reg_wdata_i(reg_wdata_i),
    .reg_rdata_o(reg_rdata_o)
  );

endmodule
