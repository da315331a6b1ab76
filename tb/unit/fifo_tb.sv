// Deserialiser and read FIFO bench

`timescale 1ps / 1ps

module fifo_tb;

  localparam int unsigned CheckWords = 400;
  localparam longint WordPs = 16000;
  localparam longint Ck4Ps = 4000;

  localparam string BenchName = "fifo_tb";
  `include "unit_bench.svh"

  logic        clk_w = 1'b0;
  logic        ck4 = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  q = '0;
  logic [15:0] word;
  logic        running;

  // Record the source groups
  int unsigned group_count;
  logic [3:0]  groups [1 << 16];
  longint      group_time [1 << 16];

  halsum_des4to16 dut (
    .ck4_i     (ck4),
    .rst_ck4_ni(rst_n),
    .q_i       (q),
    .clk_w_i   (clk_w),
    .rst_w_ni  (rst_n),
    .word_o    (word),
    .running_o (running),
    .moving_o  ()
  );

  // Run the word clock, rising at multiples of 16 ns
  initial begin
    forever begin
      #(WordPs / 2) clk_w = ~clk_w;
    end
  end

  // Count write pointer moves of more than one Gray bit
  logic [2:0]  gray_last;
  int unsigned gray_faults;

  always @(posedge ck4) begin
    #1;
    if ($countones(dut.u_fifo.wgray_q ^ gray_last) > 1) begin
      gray_faults++;
    end
    gray_last = dut.u_fifo.wgray_q;
  end

  // Drive ck4 on a grid of its own phase with edge jitter, and q just after each rise
  task automatic drive_ck4(longint start, int jitter_ps, int unsigned edges, int unsigned seed);
    longint rise;
    int     offset;
    for (int unsigned n = 0; n < edges; n++) begin
      offset = jitter_ps == 0 ? 0 : int'($urandom(seed + n) % (2 * jitter_ps + 1)) - jitter_ps;
      rise = start + longint'(n) * Ck4Ps + longint'(offset);
      if (rise > $time) begin
        #(rise - $time);
      end
      ck4 = 1'b1;
      group_time[group_count] = $time;
      #200;
      groups[group_count] = 4'($urandom(seed * 7919 + n));
      q = groups[group_count];
      group_count++;
      #1800 ck4 = 1'b0;
    end
  endtask

  // Check one phase of ck4 against clk_w
  task automatic run_case(int phase_ps, int jitter_ps, int unsigned seed);
    longint      start;
    longint      read_time;
    longint      latency;
    longint      latency_min;
    longint      latency_max;
    int          first;
    int unsigned checked;
    int unsigned bad;
    logic [15:0] expected;

    // Assert reset by its falling edge, because ck4 is stopped while it is held
    rst_n = 1'b0;
    ck4 = 1'b0;
    group_count = 0;
    repeat (3) @(posedge clk_w);
    gray_faults = 0;
    gray_last = '0;
    #3000 rst_n = 1'b1;
    @(posedge clk_w);
    start = $time + WordPs + longint'(phase_ps);

    fork
      drive_ck4(start, jitter_ps, 4 * (CheckWords + 16), seed);
    join_none

    // Each ck4 edge takes the group set after the edge before it
    // The first word holds whatever q was at the first edge, so checking starts at the second.
    first = -1;
    checked = 0;
    bad = 0;
    latency_min = 1 << 30;
    latency_max = 0;
    while (checked < CheckWords) begin
      @(posedge clk_w);
      #1;
      read_time = $time - 1;
      if (running) begin
        first++;
        if (first == 0) begin
          continue;
        end
        expected = {groups[4 * first + 2], groups[4 * first + 1], groups[4 * first],
                    groups[4 * first - 1]};
        if (word != expected) begin
          bad++;
        end
        latency = read_time - group_time[4 * first + 3];
        if (latency < latency_min) begin
          latency_min = latency;
        end
        if (latency > latency_max) begin
          latency_max = latency;
        end
        checked++;
      end
    end
    disable fork;

    report($sformatf("phase %0d ps, jitter %0d ps", phase_ps, jitter_ps),
           bad == 0 && gray_faults == 0,
           $sformatf("%0d of %0d words wrong, write to read %0d to %0d ps, %0d Gray faults",
                     bad, checked, latency_min, latency_max, gray_faults));
  endtask

  initial begin
    $display("fifo_tb: %0d words through the FIFO at each ck4 phase", CheckWords);

    // Sweep word phases across one clk_w period, and close to its edge
    for (int phase = 0; phase < 16000; phase += 500) begin
      run_case(phase, 0, 11 + phase);
    end
    run_case(1, 0, 3);
    run_case(15999, 0, 5);
    run_case(-1, 0, 7);

    // Let the edges wander across the clk_w edge
    run_case(0, 30, 13);
    run_case(4000 - 10, 30, 17);
    run_case(12000 + 10, 30, 19);
    run_case(2000, 30, 23);

    verdict();
    $finish;
  end

endmodule
