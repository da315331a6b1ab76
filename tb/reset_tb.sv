// Reset test of the slice logic

`timescale 1ps / 1ps

module reset_tb;

  localparam int unsigned ResetWords = 20;
  localparam int unsigned RunWords = 400;
  localparam int unsigned SettleWords = 4;
  localparam int unsigned OutputBits = 4 + 1 + 6 + 6 + 6 + 6 + 2 + 16 + 16;

  logic        clk_w = 1'b0;
  logic        ck_q = 1'b0;
  logic        ck4 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  q = '0;
  logic [15:0] wdata = 16'h5A3C;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;

  logic [3:0]  d;
  logic        idle;
  logic [5:0]  w;
  logic [5:0]  os_e;
  logic [5:0]  os_o;
  logic [5:0]  deskew;
  logic [1:0]  far_mode;
  logic [15:0] rdata;
  logic [15:0] reg_rdata;

  logic [OutputBits-1:0] outputs;
  logic [OutputBits-1:0] unknown;
  int unsigned           words;
  int unsigned           checks;
  int unsigned           seed;
  bit                    checking;

  halsum_logic dut (
    .clk_w_i    (clk_w),
    .rst_ni     (rst_n),
    .ck_q_i     (ck_q),
    .d_o        (d),
    .ck4_i      (ck4),
    .q_i        (q),
    .idle_o     (idle),
    .w_o        (w),
    .os_e_o     (os_e),
    .os_o_o     (os_o),
    .deskew_o   (deskew),
    .far_mode_o (far_mode),
    .wdata_i    (wdata),
    .rdata_o    (rdata),
    .reg_we_i   (reg_we),
    .reg_addr_i (reg_addr),
    .reg_wdata_i(reg_wdata),
    .reg_rdata_o(reg_rdata)
  );

  // Run the clocks from one source
  // clk_w rises with every fourth ck_q rise. ck4 runs at the ck_q rate with a phase of its own.
  initial begin
    forever begin
      for (int phase = 0; phase < 4; phase++) begin
        ck_q = 1'b1;
        if (phase == 0) begin
          clk_w = 1'b1;
        end else if (phase == 2) begin
          clk_w = 1'b0;
        end
        #2000 ck_q = 1'b0;
        #2000;
      end
    end
  end

  initial begin
    #1300;
    forever begin
      #2000 ck4 = ~ck4;
    end
  end

  // Drive read bits just after ck4 rises
  initial begin
    seed = 7;
    forever begin
      @(posedge ck4);
      #200 q = 4'($urandom(seed));
    end
  end

  // Read every register in turn
  always @(negedge clk_w) begin
    reg_addr <= reg_addr + 5'd1;
  end

  assign outputs = {d, idle, w, os_e, os_o, deskew, far_mode, rdata, reg_rdata};

  // Check outputs for X and Z once the release has passed the synchronisers
  always @(negedge clk_w) begin
    if (checking) begin
      for (int i = 0; i < OutputBits; i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
          unknown[i] = 1'b1;
        end
      end
      checks++;
    end
  end

  initial begin
    unknown  = '0;
    checks   = 0;
    checking = 1'b0;

    $display("reset_tb: reset held for %0d word clocks with clocks running", ResetWords);
    repeat (ResetWords) @(posedge clk_w);
    #5300 rst_n = 1'b1;
    $display("reset_tb: reset released at %0t ps", $time);

    repeat (SettleWords) @(posedge clk_w);
    checking = 1'b1;
    for (words = 0; words < RunWords; words++) begin
      @(posedge clk_w);
      if (words % 100 == 99) begin
        $display("reset_tb: %0d word clocks after release, %0d unknown output bits so far",
                 words + 1 + SettleWords, $countones(unknown));
      end
    end
    checking = 1'b0;

    $display("reset_tb: %0d checks of %0d output bits, step %0d, idle %0b, far_mode %0d",
             checks, OutputBits, dut.u_sequencer.state_q, idle, far_mode);
    $display("unknown_outputs = %0d", $countones(unknown));
    if ($countones(unknown) != 0) begin
      $display("reset_tb: FAIL, unknown bits %b", unknown);
      $fatal(1);
    end
    $display("reset_tb: PASS");
    $finish;
  end

endmodule
