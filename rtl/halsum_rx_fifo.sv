// Read word FIFO, ck4 to clk_w

module halsum_rx_fifo (
  input  logic        wclk_i,
  input  logic        wrst_ni,
  input  logic        write_i,
  input  logic [15:0] wdata_i,
  input  logic        rclk_i,
  input  logic        rrst_ni,
  input  logic        restart_i,
  output logic [15:0] rdata_o,
  output logic        running_o,
  output logic        moving_o
);

  logic [15:0] mem_q [4];
  logic [2:0]  wbin_q;
  logic [3:0]  wslot_q;
  logic [2:0]  wbin_next;
  logic [2:0]  wgray_q;
  logic [2:0]  wgray_sync;
  logic [2:0]  wbin_sync;
  logic [2:0]  wbin_last_q;
  logic        still_q;
  logic        moving;
  logic        stalled;
  logic [2:0]  rbin_q;
  logic [15:0] rdata_q;
  logic        running_q;
  logic        read;

  // Write each gathered word
  assign wbin_next = wbin_q + 3'd1;

  always_ff @(posedge wclk_i or negedge wrst_ni) begin
    if (!wrst_ni) begin
      wbin_q  <= '0;
      wgray_q <= '0;
      wslot_q <= 4'b0001;
    end else if (write_i) begin
      wbin_q  <= wbin_next;
      wgray_q <= wbin_next ^ (wbin_next >> 1);
      wslot_q <= {wslot_q[2:0], wslot_q[3]};
    end
  end

  // Write through one-hot slot enables, one gate from a flop at 250 MHz
  always_ff @(posedge wclk_i) begin
    for (int i = 0; i < 4; i++) begin
      if (write_i && wslot_q[i]) begin
        mem_q[i] <= wdata_i;
      end
    end
  end

  // Bring the write pointer over
  halsum_sync #(
    .Width(3)
  ) u_wptr_sync (
    .clk_i (rclk_i),
    .rst_ni(rrst_ni),
    .d_i   (wgray_q),
    .q_o   (wgray_sync)
  );

  assign wbin_sync = {wgray_sync[2], wgray_sync[2] ^ wgray_sync[1],
                      wgray_sync[2] ^ wgray_sync[1] ^ wgray_sync[0]};

  // Read a word on every clk_w edge
  // Both sides move one word per clk_w period, so once the first word is visible the read side
  // takes a word on every clk_w edge. A word is then read 32 to 48 ns after it was written, and
  // its slot is written again no sooner than 16 ns after the read. Reading only when the
  // synchronised pointer shows a word would stall the read stream for a word clock whenever
  // ck4 sits on a clk_w edge, and the training steps count on an unbroken stream.
  assign read = running_q || (wbin_sync != rbin_q);

  // Note whether the write pointer moved since the last word clock
  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      wbin_last_q <= '0;
      still_q     <= 1'b0;
    end else begin
      wbin_last_q <= wbin_sync;
      still_q     <= !moving;
    end
  end

  assign moving   = wbin_sync != wbin_last_q;
  assign stalled  = still_q && !moving;
  assign moving_o = moving;

  // Restart the read side behind the write pointer
  // At a start, and once the write pointer has stood still for two word clocks, the read side
  // stops and waits for the next word to become visible. It then sits 2 to 3 word clocks
  // behind the writes again, whatever phase the pause left the read strobe in.
  always_ff @(posedge rclk_i or negedge rrst_ni) begin
    if (!rrst_ni) begin
      rbin_q    <= '0;
      rdata_q   <= '0;
      running_q <= 1'b0;
    end else if (restart_i || (running_q && stalled)) begin
      rbin_q    <= wbin_sync;
      running_q <= 1'b0;
    end else if (read) begin
      rbin_q    <= rbin_q + 3'd1;
      rdata_q   <= mem_q[rbin_q[1:0]];
      running_q <= 1'b1;
    end
  end

  assign rdata_o   = rdata_q;
  assign running_o = running_q;

endmodule
