// Bring-up sequence bench on a bit-level stand-in of the slice

`timescale 1ps / 1ps

module sequence_tb;

  import halsum_pkg::*;

  localparam int unsigned MaxBits = 1 << 17;
  localparam real LsbMv = 3.0;
  localparam real FarMv = 116.0;
  localparam real EchoMv = 218.0;
  localparam int  DeskewPs = 45;
  localparam real EyeEdgeUi = 0.15;

  localparam string BenchName = "sequence_tb";
  `include "unit_bench.svh"

  logic        clk_w = 1'b0;
  logic        ck_q = 1'b0;
  logic        ck4 = 1'b0;
  logic        rst_n = 1'b0;
  logic [3:0]  q = '0;
  logic [15:0] wdata = 16'h0;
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

  // Set the stand-in conditions
  real         best_weight;
  real         offset_even_mv;
  real         offset_odd_mv;
  real         run_offset_mv;
  real         noise_mv;
  int          sample_ps;
  int          far_ps;
  int          strobe_stop_ns;
  int          strobe_pause_ns;
  int          odd_skew_ps;
  int          echo_delay_ps;
  int          demux_ps;
  int unsigned first_even;
  int unsigned word_offset;
  int          stuck_even;
  bit          memory_deaf;
  bit          memory_silent;
  longint      case_start;

  // Run ck_q and clk_w from one source, rising together at multiples of 16 ns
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

  // Record the sent bits
  // The group launched on the ck_q edge at 4000n ps leaves bit k on the pad from
  // 4000n + 3000 + 1000k ps, so sent bit b spans 1000b + 3000 to 1000b + 4000 ps.
  bit          sent_bits [MaxBits];
  bit          sent_active [MaxBits];
  bit          decisions [MaxBits];

  always @(posedge ck_q) begin
    int unsigned group;
    #1;
    group = int'(($time - 1) / 4000);
    for (int k = 0; k < 4; k++) begin
      sent_bits[(4 * group + k) % MaxBits] = d[k];
      sent_active[(4 * group + k) % MaxBits] = !idle;
    end
  end

  // Send from the memory in its own word framing
  // It sends the known word on mode 1 and PRBS7 from the seed on mode 2. Slot m spans
  // 1000m + far_ps to 1000m + far_ps + 1000 ps and is made a UI before it starts.
  logic [1:0]  memory_mode;
  logic [6:0]  memory_state;
  real         far_slots [MaxBits];

  initial begin
    int unsigned m;
    int unsigned position;
    bit          far_bit;
    m = 0;
    memory_mode = FarIdle;
    forever begin
      if (1000 * longint'(m) > $time) begin
        #(1000 * longint'(m) - $time);
      end
      position = (m + 16 - word_offset) % 16;
      if (position == 0) begin
        if (far_mode == FarPrbs && memory_mode != FarPrbs) begin
          memory_state = PrbsSeed;
        end
        memory_mode = (memory_silent || (memory_deaf && far_mode == FarKnown)) ? FarIdle : far_mode;
      end
      unique case (memory_mode)
        FarKnown: far_slots[m % MaxBits] = KnownWord[position] ? FarMv : -FarMv;
        FarPrbs: begin
          far_bit = memory_state[0] ^ memory_state[1];
          memory_state = {far_bit, memory_state[6:1]};
          far_slots[m % MaxBits] = far_bit ? FarMv : -FarMv;
        end
        default: far_slots[m % MaxBits] = 0.0;
      endcase
      m++;
    end
  end

  // Take the far-end level at an instant
  // Within EyeEdgeUi of a slot edge where the level changes the eye is closed, and the level
  // there is a draw of either sign.
  function automatic real far_level(longint when, int unsigned seed);
    real         position;
    real         fraction;
    int unsigned slot;
    position = real'(when - 1000 - longint'(far_ps)) / 1000.0;
    if (position < 1.0) begin
      return 0.0;
    end
    slot = int'($floor(position)) + 1;
    fraction = position - $floor(position);
    if (fraction < EyeEdgeUi && far_slots[slot % MaxBits] != far_slots[(slot - 1) % MaxBits]) begin
      return FarMv * noise(seed);
    end
    if (fraction > 1.0 - EyeEdgeUi &&
        far_slots[slot % MaxBits] != far_slots[(slot + 1) % MaxBits]) begin
      return FarMv * noise(seed);
    end
    return far_slots[slot % MaxBits];
  endfunction

  // Take slicer decisions, one a UI
  // Decision j is taken at 1000j + sample_ps plus the deskew delay, odd ones odd_skew_ps later.
  // The local echo is the sent bit seen through echo_delay_ps, ramping over 100 ps at each of
  // its transitions. A decision whose instant has passed after a deskew step is taken at once.
  longint      decision_time [MaxBits];
  int unsigned decided = 0;

  initial begin
    int unsigned j;
    longint      when;
    real         level;
    real         echo;
    real         position;
    int unsigned bit_index;
    real         fraction;
    real         now_bit;
    real         last_bit;
    real         far;

    j = 0;
    forever begin
      when = 1000 * longint'(j) + longint'(sample_ps) + (j % 2 == 1 ? longint'(odd_skew_ps) : 0)
           + DeskewPs * longint'(deskew);
      if (when > $time) begin
        #(when - $time);
      end
      far = far_level(when, j + 7);
      echo = 0.0;
      position = real'(when - longint'(echo_delay_ps) - 3000) / 1000.0;
      if (position >= 1.0) begin
        bit_index = int'($floor(position));
        fraction = position - $floor(position);
        now_bit = sent_active[bit_index % MaxBits] ? (sent_bits[bit_index % MaxBits] ? 1.0 : -1.0)
                                                   : 0.0;
        last_bit = sent_active[(bit_index - 1) % MaxBits] ?
                   (sent_bits[(bit_index - 1) % MaxBits] ? 1.0 : -1.0) : 0.0;
        echo = fraction < 0.1 ? last_bit + (now_bit - last_bit) * fraction / 0.1 : now_bit;
        echo = echo * EchoMv * (1.0 - real'(w) / best_weight) +
               (sent_active[bit_index % MaxBits] ? run_offset_mv : 0.0);
      end
      level = far + echo + noise_mv * noise(j);
      if (j % 2 == 0) begin
        level += offset_even_mv + real'($signed(os_e)) * LsbMv;
      end else begin
        level += offset_odd_mv + real'($signed(os_o)) * LsbMv;
      end
      decisions[j % MaxBits] = level > 0.0;
      if (j % 2 == 0 && stuck_even >= 0) begin
        decisions[j % MaxBits] = 1'(stuck_even);
      end
      decision_time[j % MaxBits] = when;
      j++;
      decided = j;
    end
  end

  // Demultiplex, with ck4 rising demux_ps after the last decision of each group
  // The strobe stops at strobe_stop_ns for strobe_pause_ns, when both are set.
  initial begin
    int unsigned group;
    int unsigned last;
    longint      when;
    group = 0;
    forever begin
      last = first_even + 4 * group + 3;
      wait (decided > last);
      when = decision_time[last % MaxBits] + longint'(demux_ps);
      if (when > $time) begin
        #(when - $time);
      end
      if (strobe_pause_ns > 0 && $time - case_start >= 1000 * longint'(strobe_stop_ns) &&
          $time - case_start < 1000 * (longint'(strobe_stop_ns) + longint'(strobe_pause_ns))) begin
        #(case_start + 1000 * (longint'(strobe_stop_ns) + longint'(strobe_pause_ns)) - $time);
      end
      ck4 = 1'b1;
      #200;
      for (int k = 0; k < 4; k++) begin
        q[k] = decisions[(first_even + 4 * group + k) % MaxBits];
      end
      #1800 ck4 = 1'b0;
      group++;
    end
  end

  // Print each step as training enters it
  step_e       step_last = StFail;
  int unsigned step_words = 0;

  always @(posedge clk_w) begin
    #1;
    step_words++;
    if (!rst_n) begin
      step_last = StFail;
      step_words = 0;
    end else if (dut.step != step_last) begin
      if (step_last != StFail) begin
        $display("sequence_tb:   %-13s %0d word clocks, then w %0d, os_e %0d, os_o %0d",
                 step_last.name(), step_words, w, $signed(os_e), $signed(os_o));
      end
      step_last = dut.step;
      step_words = 0;
    end
  end

  // Write a register on clk_w
  task automatic write_register(reg_addr_e address, logic [15:0] value);
    @(negedge clk_w);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = value;
    @(negedge clk_w);
    reg_we = 1'b0;
  endtask

  // Read every register
  logic [15:0] registers [32];

  task automatic read_registers();
    for (int a = 0; a < 32; a++) begin
      reg_addr = 5'(a);
      #1;
      registers[a] = reg_rdata;
    end
  endtask

  // Train from reset and check codes, status and the run
  task automatic sequence_case(string name, bit expect_fail, int unsigned run_words);
    int unsigned words;
    logic [15:0] status;
    int          want_even;
    int          want_odd;
    int          got_even;
    int          got_odd;
    int          weight;
    int          target;
    bit          ok;
    logic [15:0] errors;
    logic [15:0] checked;

    rst_n = 1'b0;
    repeat (4) @(posedge clk_w);
    #3000 rst_n = 1'b1;
    case_start = $time;

    words = 0;
    do begin
      @(posedge clk_w);
      words++;
      #1000;
      read_registers();
    end while (!registers[RegStatus][0] && words < 2100);
    repeat (run_words) @(posedge clk_w);
    #1000;

    read_registers();
    status = registers[RegStatus];
    errors = registers[RegErrors];
    checked = registers[RegCheckedWords];
    weight = int'(registers[RegEchoWeight]);
    got_even = int'($signed(registers[RegOffsetEven][5:0]));
    got_odd = int'($signed(registers[RegOffsetOdd][5:0]));
    want_even = $rtoi(-(offset_even_mv + run_offset_mv) / LsbMv +
                      ((offset_even_mv + run_offset_mv) > 0.0 ? -0.5 : 0.5));
    want_odd = $rtoi(-(offset_odd_mv + run_offset_mv) / LsbMv +
                     ((offset_odd_mv + run_offset_mv) > 0.0 ? -0.5 : 0.5));
    target = $rtoi(best_weight + 0.5);

    $display("sequence_tb: %s", name);
    $display("sequence_tb:   done %0b, cal_fail %0b, echo_range %0b, offset_range %0b, skew_range %0b, stall %0b",
             status[StatDone], status[StatCalFail], status[StatEchoRange],
             status[StatOffsetRange], status[StatSkewRange], status[StatStall]);
    $display("sequence_tb:   fail_step %0d, %0d of %0d word clocks calibrating, lag %0d, rotation %0d, deskew %0d",
             status[StatFailStepLsb +: 4], registers[RegCalWords], registers[RegTrainingWords],
             registers[RegLag], registers[RegRotation], registers[RegDeskew]);
    $display("sequence_tb:   w %0d for %.1f, os_e %0d for %0d, os_o %0d for %0d",
             weight, best_weight, got_even, want_even, got_odd, want_odd);
    $display("sequence_tb:   %0d errors in %0d words checked", errors, checked);

    if (expect_fail) begin
      ok = status[0] && status[1];
    end else begin
      ok = status[0] && !status[1] && weight >= target - 1 && weight <= target + 1 &&
           got_even >= want_even - 1 && got_even <= want_even + 1 &&
           got_odd >= want_odd - 1 && got_odd <= want_odd + 1 &&
           errors == 0 && int'(checked) >= int'(run_words) - 40 &&
           int'(registers[RegCalWords]) <= 1104 && int'(registers[RegTrainingWords]) <= 1996;
    end
    report(name, ok, "");
  endtask

  task automatic set_nominal();
    best_weight = 47.6;
    offset_even_mv = 12.0;
    offset_odd_mv = -20.0;
    run_offset_mv = 0.0;
    noise_mv = 3.0;
    sample_ps = 500;
    far_ps = 0;
    strobe_stop_ns = 0;
    strobe_pause_ns = 0;
    odd_skew_ps = 0;
    echo_delay_ps = 300;
    demux_ps = 1500;
    first_even = 0;
    word_offset = 5;
    stuck_even = -1;
    memory_deaf = 1'b0;
    memory_silent = 1'b0;
  endtask

  // Check that the sampling instant sits within 0.1 UI of the read eye's middle
  function automatic bit centred();
    int phase;
    phase = (sample_ps + DeskewPs * int'(registers[RegDeskew]) - far_ps + 10000) % 1000;
    return phase >= 400 && phase <= 600;
  endfunction

  initial begin
    logic [15:0] errors;

    set_nominal();
    $display("sequence_tb: stand-in with %.0f mV far end, %.0f mV echo at w = 0", FarMv, EchoMv);

    sequence_case("nominal", 1'b0, 2000);

    // Put the local echo crossing at the sampling instant, with even/odd skew
    set_nominal();
    sample_ps = 350;
    odd_skew_ps = 30;
    word_offset = 11;
    first_even = 2;
    sequence_case("echo crossing at the sampling instant, 30 ps skew", 1'b0, 2000);

    set_nominal();
    best_weight = 40.3;
    offset_even_mv = -30.0;
    offset_odd_mv = 8.0;
    run_offset_mv = 25.0;
    demux_ps = 3900;
    word_offset = 0;
    sequence_case("run offset 25 mV, late demux", 1'b0, 2000);

    set_nominal();
    best_weight = 55.0;
    run_offset_mv = -25.0;
    sample_ps = 850;
    word_offset = 15;
    first_even = 6;
    sequence_case("run offset -25 mV, best weight 55", 1'b0, 2000);

    read_registers();
    errors = registers[RegErrors];
    write_register(RegForceEchoWeight, 16'd0);
    write_register(RegControl, 16'(1 << CtrlForceEcho));
    repeat (200) @(posedge clk_w);
    #1000;
    read_registers();
    report("w forced to 0 in run counts errors", registers[RegErrors] > errors + 100,
           $sformatf("%0d errors after 200 words", registers[RegErrors] - errors));
    write_register(RegControl, 16'(1 << CtrlStart));
    repeat (2000) @(posedge clk_w);
    #1000;
    read_registers();
    report("retrain after releasing the force",
           registers[RegStatus][1:0] == 2'b01 && registers[RegErrors] == 0 &&
           int'(registers[RegEchoWeight]) >= 54 && int'(registers[RegEchoWeight]) <= 56,
           $sformatf("status 16'h%h, w %0d, %0d errors", registers[RegStatus],
                     registers[RegEchoWeight], registers[RegErrors]));

    set_nominal();
    best_weight = 66.0;
    sequence_case("echo beyond the replica (best 66)", 1'b1, 10);
    report("  echo_range set", registers[RegStatus][2] == 1'b1, "");

    // At w = 47 the residual echo of one sent level then exceeds the trim range, which drives
    // the searches on ones and zeros to opposite ends with a good mean, so the echo step flags it
    set_nominal();
    best_weight = 80.0;
    sequence_case("echo far beyond the replica (best 80)", 1'b1, 10);
    report("  echo_range set in the echo step, not offset_range",
           registers[RegStatus][3:2] == 2'b01 && registers[RegCalWords] > 16'd400,
           $sformatf("ended after %0d word clocks", registers[RegCalWords]));

    set_nominal();
    memory_deaf = 1'b1;
    sequence_case("memory never sends the known word", 1'b1, 10);
    report("  alignment times out", registers[RegStatus][StatFailStepLsb +: 4] == StAlign,
           $sformatf("fail_step %0d", registers[RegStatus][StatFailStepLsb +: 4]));

    set_nominal();
    stuck_even = 1;
    sequence_case("even slicer stuck at one", 1'b1, 10);
    report("  offset_range set in the idle offset step",
           registers[RegStatus][StatOffsetRange] && !registers[RegStatus][StatSkewRange] &&
           registers[RegStatus][StatFailStepLsb +: 4] == StIdleOffset, "");

    // Move the memory's eye against the strobe over one UI
    for (int shift = 100; shift < 1000; shift += 300) begin
      set_nominal();
      far_ps = shift;
      sequence_case($sformatf("read eye %0d ps later", shift), 1'b0, 500);
      report("  centred in the eye", centred(), $sformatf("deskew %0d", registers[RegDeskew]));
    end

    set_nominal();
    memory_silent = 1'b1;
    sequence_case("memory silent in centring", 1'b1, 10);
    report("  skew_range set in centring",
           registers[RegStatus][StatSkewRange] &&
           registers[RegStatus][StatFailStepLsb +: 4] == StCentre, "");

    // Stop the read strobe in the middle of the echo step for 3 word clocks
    set_nominal();
    strobe_stop_ns = 18400;
    strobe_pause_ns = 48;
    sequence_case("read strobe stops for 3 word clocks in the echo step", 1'b1, 10);
    report("  stall flagged in the echo step",
           registers[RegStatus][StatStall] &&
           registers[RegStatus][StatFailStepLsb +: 4] == StEcho,
           $sformatf("fail_step %0d", registers[RegStatus][StatFailStepLsb +: 4]));

    // Hold the read strobe off from reset for longer than the bias wait allows
    set_nominal();
    strobe_stop_ns = 0;
    strobe_pause_ns = 2400;
    sequence_case("read strobe absent for 150 word clocks from reset", 1'b1, 10);
    report("  bias wait times out", registers[RegStatus][StatFailStepLsb +: 4] == StBias,
           $sformatf("fail_step %0d", registers[RegStatus][StatFailStepLsb +: 4]));

    verdict();
    $finish;
  end

endmodule
