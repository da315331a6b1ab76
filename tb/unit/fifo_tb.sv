// Deserialiser and read FIFO bench

`timescale 1ps / 1ps

module fifo_tb;

  localparam int unsigned CheckWords = 400;
  localparam longint WordPs = 16000;
  localparam longint Ck4Ps = 4000;
  localparam longint MarginPs = 4000;
  localparam int unsigned PauseWords = 120;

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
    .restart_i (1'b0),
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
  longint pause_begin;
  longint pause_end;

  // After edge pause_after, ck4 stays low for pause_edges periods.
  task automatic drive_ck4(longint start, int jitter_ps, int unsigned edges, int unsigned seed,
                           int unsigned pause_after, int unsigned pause_edges);
    longint rise;
    int     offset;
    for (int unsigned n = 0; n < edges; n++) begin
      offset = jitter_ps == 0 ? 0 : int'($urandom(seed + n) % (2 * jitter_ps + 1)) - jitter_ps;
      if (n == pause_after + 1) begin
        pause_begin = $time;
        start += longint'(pause_edges) * Ck4Ps;
        pause_end = start + longint'(n) * Ck4Ps;
      end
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

  // Word k of the gathered stream
  function automatic logic [15:0] written(int k);
    return {groups[4 * k + 2], groups[4 * k + 1], groups[4 * k], groups[4 * k - 1]};
  endfunction

  // Check one phase of ck4 against clk_w, with a pause of the strobe if one is given
  // Every read word must be a whole written word, read at least MarginPs after its write and
  // before its slot is written again. Reads from the start of a pause until 4 word clocks
  // after it are not judged, because the read side only learns of the pause two word clocks
  // in. The restart after it may skip or repeat words.
  task automatic run_case(int phase_ps, int jitter_ps, int unsigned seed,
                          int unsigned pause_edges = 0, int unsigned words = CheckWords);
    longint      start;
    longint      read_time;
    longint      read_times [CheckWords];
    int          read_words [CheckWords];
    longint      latency;
    longint      latency_min;
    longint      latency_max;
    longint      rewrite_min;
    int          first;
    int          next;
    int          found;
    int unsigned checked;
    int unsigned bad;
    int unsigned slips;
    bit          ok;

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
    pause_begin = 1 << 62;
    pause_end = 1 << 62;

    fork
      drive_ck4(start, jitter_ps, 4 * (words + 2 * pause_edges + 16), seed,
                pause_edges == 0 ? 1 << 30 : 4 * (words / 3), pause_edges);
    join_none

    // Each ck4 edge takes the group set after the edge before it
    // The first word holds whatever q was at the first edge, so checking starts at the second.
    first = -1;
    next = 1;
    checked = 0;
    bad = 0;
    slips = 0;
    latency_min = 1 << 30;
    latency_max = 0;
    while (checked < words) begin
      @(posedge clk_w);
      #1;
      read_time = $time - 1;
      if (running) begin
        first++;
        if (first == 0) begin
          continue;
        end
        if (read_time >= pause_begin && read_time <= pause_end + 4 * WordPs) begin
          next = -1;
          continue;
        end
        found = -1;
        if (next < 0) begin
          for (int k = 1; k < int'(group_count / 4); k++) begin
            if (found < 0 && word == written(k)) begin
              found = k;
            end
          end
        end else if (word == written(next)) begin
          found = next;
        end else begin
          for (int k = next - 6; k <= next + 10; k++) begin
            if (found < 0 && k >= 1 && word == written(k)) begin
              found = k;
            end
          end
          slips++;
        end
        if (found < 0) begin
          bad++;
        end else begin
          latency = read_time - group_time[4 * found + 3];
          if (latency < latency_min) begin
            latency_min = latency;
          end
          if (latency > latency_max) begin
            latency_max = latency;
          end
          next = found + 1;
        end
        read_times[checked] = read_time;
        read_words[checked] = found;
        checked++;
      end
    end
    repeat (6) @(posedge clk_w);
    disable fork;

    // Find the closest rewrite of a slot after its read
    rewrite_min = 1 << 30;
    for (int unsigned r = 0; r < checked; r++) begin
      if (read_words[r] >= 0 && group_time[4 * (read_words[r] + 4) + 3] - read_times[r] < rewrite_min) begin
        rewrite_min = group_time[4 * (read_words[r] + 4) + 3] - read_times[r];
      end
    end

    ok = bad == 0 && gray_faults == 0 && latency_min >= MarginPs && rewrite_min >= MarginPs;
    ok = ok && slips <= (pause_edges == 0 ? 0 : 2);
    report($sformatf("phase %0d ps, jitter %0d ps, pause %0d ck4", phase_ps, jitter_ps,
                     pause_edges), ok,
           $sformatf("%0d of %0d wrong, %0d slips, write to read %0d to %0d ps, read to rewrite %0d ps",
                     bad, checked, slips, latency_min, latency_max, rewrite_min));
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

    // Pause the strobe for 1 to 16 ck4 periods at several phases
    for (int phase = 1000; phase < 16000; phase += 4000) begin
      for (int unsigned pause = 1; pause <= 16; pause++) begin
        run_case(phase, 0, 29 + pause, pause, PauseWords);
      end
    end

    verdict();
    $finish;
  end

endmodule
