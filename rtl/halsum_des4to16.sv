// 4:16 deserialiser

module halsum_des4to16 (
  input  logic        ck4_i,
  input  logic        rst_ck4_ni,
  input  logic [3:0]  q_i,
  input  logic        clk_w_i,
  input  logic        rst_w_ni,
  input  logic        restart_i,
  output logic [15:0] word_o,
  output logic        running_o,
  output logic        moving_o
);

  logic [1:0]  group_q;
  logic [11:0] gather_q;
  logic        write_q;

  // Gather four groups
  // The counter starts on the first ck4 edge after reset, so the word boundary is arbitrary
  // and is fixed later by the rotation.
  always_ff @(posedge ck4_i or negedge rst_ck4_ni) begin
    if (!rst_ck4_ni) begin
      group_q  <= '0;
      gather_q <= '0;
      write_q  <= 1'b0;
    end else begin
      group_q  <= group_q + 2'd1;
      gather_q <= {q_i, gather_q[11:4]};
      write_q  <= group_q == 2'd2;
    end
  end

  // Cross into clk_w
  halsum_rx_fifo u_fifo (
    .wclk_i   (ck4_i),
    .wrst_ni  (rst_ck4_ni),
    .write_i  (write_q),
    .wdata_i  ({q_i, gather_q}),
    .rclk_i   (clk_w_i),
    .rrst_ni  (rst_w_ni),
    .restart_i(restart_i),
    .rdata_o  (word_o),
    .running_o(running_o),
    .moving_o (moving_o)
  );

endmodule
