// Halsum DQ slice, real-number model
module halsum_model
  import halsum_model_pkg::*;
#(
  parameter int         Bit = -1,
  parameter int         Slices = 1,
  parameter logic [1:0] NeighbourWrites = 2'b00
) (
  input  logic        ck_q_i,
  input  logic [3:0]  d_i,
  input  logic        idle_i,
  input  logic [5:0]  w_i,
  input  logic [5:0]  os_e_i,
  input  logic [5:0]  os_o_i,
  input  logic [5:0]  deskew_i,
  input  logic [1:0]  far_mode_i,
  output logic        ck4_o,
  output logic [3:0]  q_o,
  input  int          next1_i [Ring],     // write stream of the neighbour below, in its slots
  input  int          next2_i [Ring],     // and of the one above
  output int          sent_o [Ring]       // this slice's own write stream
);

  // the model's own best codes, found once the strobe has settled
  int  w_best;
  int  os_e_best;
  int  os_o_best;
  bit  best_found;

  // bench conditions
  string params_file;
  string eye_file;
  real   strobe_phase_ui;
  real   strobe_skew_ui;
  real   data_skew_ui;
  real   strobe_stop_ns;
  real   strobe_pause_ns;
  real   eo_skew_ps;
  real   ck4_phase_ui;
  int    word_offset;
  real   offset_e_mv;
  real   offset_o_mv;
  real   run_offset_mv;
  real   residual_mv;
  real   noise_mv;
  real   echo_scale;
  int    stuck_e;
  int    stuck_o;
  int    seed;

  real   launch;
  real   data_launch;
  real   next_launch [2];
  int    noise_seed;
  real   i_run;
  real   i_residual;
  real   offset_e;
  real   offset_o;
  real   ck4_delay;
  logic  tick;

  initial begin
    tick = 1'b1;
    w_best = 0;
    os_e_best = 0;
    os_o_best = 0;
    best_found = 1'b0;
    launch = 0.0;
    data_launch = 0.0;
    next_launch = '{0.0, 0.0};
    i_run = 0.0;
    i_residual = 0.0;
    offset_e = 0.0;
    offset_o = 0.0;
    ck4_delay = 0.0;

    // read the bench conditions, each with a neutral default
    if (!$value$plusargs("params=%s", params_file))
      $fatal(1, "halsum_model: no parameter file, give +params=FILE");
    if (!$value$plusargs("eye_file=%s", eye_file)) eye_file = "";
    if (!$value$plusargs("strobe_phase_ui=%f", strobe_phase_ui)) strobe_phase_ui = 0.0;
    if (!$value$plusargs("strobe_skew_ui=%f", strobe_skew_ui)) strobe_skew_ui = 0.0;
    if (!$value$plusargs("strobe_stop_ns=%f", strobe_stop_ns)) strobe_stop_ns = 0.0;
    if (!$value$plusargs("strobe_pause_ns=%f", strobe_pause_ns)) strobe_pause_ns = 0.0;
    if (!$value$plusargs("eo_skew_ps=%f", eo_skew_ps)) eo_skew_ps = 0.0;
    if (!$value$plusargs("ck4_phase_ui=%f", ck4_phase_ui)) ck4_phase_ui = 0.0;
    if (!$value$plusargs("word_offset=%d", word_offset)) word_offset = 0;
    if (!$value$plusargs("offset_e_mv=%f", offset_e_mv)) offset_e_mv = 0.0;
    if (!$value$plusargs("offset_o_mv=%f", offset_o_mv)) offset_o_mv = 0.0;
    if (!$value$plusargs("run_offset_mv=%f", run_offset_mv)) run_offset_mv = 0.0;
    if (!$value$plusargs("residual_mv=%f", residual_mv)) residual_mv = 0.0;
    if (!$value$plusargs("noise_mv=%f", noise_mv)) noise_mv = 0.0;
    if (!$value$plusargs("echo_scale=%f", echo_scale)) echo_scale = 1.0;
    if (!$value$plusargs("stuck_e=%d", stuck_e)) stuck_e = -1;
    if (!$value$plusargs("stuck_o=%d", stuck_o)) stuck_o = -1;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    data_skew_ui = 0.0;

    // take a byte's own conditions of this bit
    if (Bit >= 0) begin
      void'($value$plusargs($sformatf("bit%0d_data_skew_ui=%%f", Bit), data_skew_ui));
      void'($value$plusargs($sformatf("bit%0d_offset_e_mv=%%f", Bit), offset_e_mv));
      void'($value$plusargs($sformatf("bit%0d_offset_o_mv=%%f", Bit), offset_o_mv));
      void'($value$plusargs($sformatf("bit%0d_noise_mv=%%f", Bit), noise_mv));
      void'($value$plusargs($sformatf("bit%0d_stuck_e=%%d", Bit), stuck_e));
      void'($value$plusargs($sformatf("bit%0d_stuck_o=%%d", Bit), stuck_o));
      $display("halsum_model: bit %0d, data_skew_ui %g", Bit, data_skew_ui);
    end
    noise_seed = (Bit < 0) ? seed : seed + 1000 * (Bit + 1);
    if (data_skew_ui < -0.25)
      $fatal(1, "halsum_model: a data skew must not be below -0.25 UI, the memory makes a symbol half a UI ahead");
    if (strobe_phase_ui < 0.0) $fatal(1, "halsum_model: +strobe_phase_ui must not be negative");
    if (ck4_phase_ui < 0.0) $fatal(1, "halsum_model: +ck4_phase_ui must not be negative");
    if (word_offset < 0 || word_offset > 15) $fatal(1, "halsum_model: +word_offset must be 0 to 15");
    if (stuck_e < -1 || stuck_e > 1 || stuck_o < -1 || stuck_o > 1)
      $fatal(1, "halsum_model: +stuck_e and +stuck_o take -1, 0 or 1");
    $display("halsum_model: strobe_phase_ui %g, strobe_skew_ui %g, eo_skew_ps %g",
             strobe_phase_ui, strobe_skew_ui, eo_skew_ps);
    $display("halsum_model: ck4_phase_ui %g, word_offset %0d", ck4_phase_ui, word_offset);
    $display("halsum_model: read strobe stopped at %g ns for %g ns", strobe_stop_ns,
             strobe_pause_ns);
    $display("halsum_model: offset_e_mv %g, offset_o_mv %g, run_offset_mv %g, residual_mv %g",
             offset_e_mv, offset_o_mv, run_offset_mv, residual_mv);
    $display("halsum_model: echo_scale %g, stuck_e %0d, stuck_o %0d, noise_mv %g, seed %0d",
             echo_scale, stuck_e, stuck_o, noise_mv, seed);

    // load the parameters, then put the bench conditions in the model's units
    load(params_file);
    launch = strobe_phase_ui * Ui;
    data_launch = launch + data_skew_ui * Ui;
    next_launch[0] = NeighbourWrites[0] ? get_ps("t_tx") : launch;
    next_launch[1] = NeighbourWrites[1] ? get_ps("t_tx") : launch;
    i_run = run_offset_mv * 1.0e-3 / settled_echo_gain();
    i_residual = residual_mv * 1.0e-3 / settled_echo_gain();
    offset_e = offset_e_mv * 1.0e-3;
    offset_o = offset_o_mv * 1.0e-3;
    ck4_delay = ck4_phase_ui * Ui;

    // Start the grid once every slice of a byte has its conditions
    slices_set++;
    if (slices_set == Slices) ready = 1'b1;

    // run the 1/32 UI grid, posedges on the grid
    forever #(Grid / 2.0) tick = ~tick;
  end

  // slicer input per ampere of a settled pad current, the line's near-end echo included
  function automatic real settled_echo_gain();
    return echo_gain() * get($sformatf("near_end_step_%0d", get_count("near_end_points") - 1));
  endfunction

  // memory side
  int         data [Ring];
  int         next1 [Ring];
  int         next2 [Ring];
  logic [1:0] mode [Ring];
  int         symbols_ready;

  halsum_memory u_memory (
    .far_mode_i    (far_mode_i),
    .launch_i      (launch),
    .word_offset_i (word_offset),
    .data_o        (data),
    .next1_o       (next1),
    .next2_o       (next2),
    .mode_o        (mode),
    .count_o       (symbols_ready)
  );

  // Take a neighbour's own write stream where the byte has one, else the bench source
  int next1_in [Ring];
  int next2_in [Ring];

  if (NeighbourWrites[0]) begin : g_next1_write
    assign next1_in = next1_i;
  end else begin : g_next1_bench
    int unused_next1;

    assign next1_in = next1;
    always_comb begin
      unused_next1 = 0;
      foreach (next1_i[i]) unused_next1 ^= next1_i[i];
    end
  end

  if (NeighbourWrites[1]) begin : g_next2_write
    assign next2_in = next2_i;
  end else begin : g_next2_bench
    int unused_next2;

    assign next2_in = next2;
    always_comb begin
      unused_next2 = 0;
      foreach (next2_i[i]) unused_next2 ^= next2_i[i];
    end
  end

  // DQ channel, which delays this bit's data by its own skew
  real i_far;

  halsum_channel u_channel (
    .tick_i        (tick),
    .launch_i      (data_launch),
    .data_i        (data),
    .next1_i       (next1_in),
    .next2_i       (next2_in),
    .next1_launch_i(next_launch[0]),
    .next2_launch_i(next_launch[1]),
    .count_i       (symbols_ready),
    .i_far_o       (i_far)
  );

  // local driver and replica
  real i_pad;
  real i_rep;
  int  sent [Ring];

  assign sent_o = sent;

  halsum_driver u_driver (
    .tick_i       (tick),
    .ck_q_i       (ck_q_i),
    .d_i          (d_i),
    .idle_i       (idle_i),
    .w_i          (w_i),
    .echo_scale_i (echo_scale),
    .i_residual_i (i_residual),
    .i_run_i      (i_run),
    .i_pad_o      (i_pad),
    .i_rep_o      (i_rep),
    .sent_o       (sent)
  );

  // data front end
  real v_slicer;
  real v_time;

  halsum_frontend u_frontend (
    .tick_i   (tick),
    .i_far_i  (i_far),
    .i_pad_i  (i_pad),
    .i_rep_i  (i_rep),
    .v_o      (v_slicer),
    .v_time_o (v_time)
  );

  // strobe path, through the same channel and a copy of the front end
  real cke_time;
  real cko_time;
  int  cke_count;
  int  cko_count;
  real strobe_delay;

  halsum_strobe u_strobe (
    .tick_i      (tick),
    .launch_i    (launch),
    .eo_skew_i   (eo_skew_ps),
    .skew_i      (strobe_skew_ui * Ui),
    .deskew_i    (deskew_i),
    .stop_i      (strobe_stop_ns * 1.0e3),
    .pause_i     (strobe_pause_ns * 1.0e3),
    .cke_time_o  (cke_time),
    .cke_count_o (cke_count),
    .cko_time_o  (cko_time),
    .cko_count_o (cko_count),
    .delay_o     (strobe_delay)
  );

  // slicers
  logic even_decision;
  logic odd_decision;
  int   even_count;
  int   odd_count;
  real  even_instant;
  real  odd_instant;
  real  even_ready;
  real  odd_ready;

  halsum_slicer u_slicer_e (
    .tick_i        (tick),
    .v_i           (v_slicer),
    .v_time_i      (v_time),
    .clock_time_i  (cke_time),
    .clock_count_i (cke_count),
    .os_i          (os_e_i),
    .offset_i      (offset_e),
    .noise_i       (noise_mv * 1.0e-3),
    .stuck_i       (stuck_e),
    .seed_i        (2 * noise_seed),
    .decision_o    (even_decision),
    .count_o       (even_count),
    .sample_time_o (even_instant),
    .ready_time_o  (even_ready)
  );

  halsum_slicer u_slicer_o (
    .tick_i        (tick),
    .v_i           (v_slicer),
    .v_time_i      (v_time),
    .clock_time_i  (cko_time),
    .clock_count_i (cko_count),
    .os_i          (os_o_i),
    .offset_i      (offset_o),
    .noise_i       (noise_mv * 1.0e-3),
    .stuck_i       (stuck_o),
    .seed_i        (2 * noise_seed + 1),
    .decision_o    (odd_decision),
    .count_o       (odd_count),
    .sample_time_o (odd_instant),
    .ready_time_o  (odd_ready)
  );

  // demux
  halsum_demux u_demux (
    .tick_i        (tick),
    .clock_time_i  (cke_time),
    .clock_count_i (cke_count),
    .even_i        (even_decision),
    .even_count_i  (even_count),
    .even_ready_i  (even_ready),
    .odd_i         (odd_decision),
    .odd_count_i   (odd_count),
    .odd_ready_i   (odd_ready),
    .delay_i       (ck4_delay),
    .ck4_o         (ck4_o),
    .q_o           (q_o)
  );

  // Find the best codes on the 32nd cke rise, when the sampling phases have settled.
  always @(posedge tick) begin
    if (ready && !best_found && cke_count >= 32 && cko_count >= 32) begin
      best_found = 1'b1;
      load_steps();
      find_best_codes(cke_time + get_ps("t_aperture"), cko_time + get_ps("t_aperture"));
    end
  end

  // Find the best codes again at the sampling phases in force, once the deskew code is trained
  task automatic refresh_best();
    find_best_codes(cke_time + get_ps("t_aperture"), cko_time + get_ps("t_aperture"));
  endtask

  // Mean sampling instant of both slicers against the middle of the read eye, in UI. The data
  // crossings lie on window edges, because the strobe passes the same channel and front end.
  function automatic real centring_offset_ui();
    real even = phase_in_window(cke_time + get_ps("t_aperture")) - 0.5;
    real odd = phase_in_window(cko_time + get_ps("t_aperture")) - 0.5;
    real apart = odd - even;
    apart -= $floor(apart + 0.5);
    return even + apart / 2.0;
  endfunction

  // step responses for the search
  real echo_steps[];
  real replica_steps[];
  real near_end_steps[];
  real step_first;
  real echo_crossing;

  function automatic void load_steps();
    echo_steps = new[get_count("step_points")];
    replica_steps = new[get_count("step_points")];
    near_end_steps = new[get_count("near_end_points")];
    foreach (echo_steps[j]) begin
      echo_steps[j] = table_entry("echo_step", j);
      replica_steps[j] = table_entry("replica_step", j);
    end
    foreach (near_end_steps[j]) near_end_steps[j] = table_entry("near_end_step", j);
    step_first = get_ps("step_first");

    // time after an edge at which the echo step passes half way
    echo_crossing = 0.0;
    for (int j = 1; j < echo_steps.size(); j++) begin
      if (echo_steps[j - 1] < 0.5 && echo_steps[j] >= 0.5) begin
        echo_crossing = step_first + (j - 1 + (0.5 - echo_steps[j - 1])
                      / (echo_steps[j] - echo_steps[j - 1])) * Grid;
        return;
      end
    end
    $fatal(1, "halsum_model: the echo step never passes half way");
  endfunction

  // slicer input of a unit pad current step and of a unit copy current step, tau after it
  function automatic real echo_response(real tau);
    real response = table_at(echo_steps, step_first, tau);
    if (tau - echo_crossing >= Grid)
      response += table_at(near_end_steps, 0.0, tau - echo_crossing) - 1.0;
    return echo_gain() * response;
  endfunction

  function automatic real replica_response(real tau);
    return copy_gain() * table_at(replica_steps, step_first, tau - get_ps("t_rep_skew"));
  endfunction

  // From the model's own equations, far end idle and local inverted PRBS7: the echo code
  // with the smallest largest residual at the sampling instants of bits equal to both
  // neighbours, and the trims that cancel each slicer's mean in run mode.
  task automatic find_best_codes(real even_at, real odd_at);
    localparam int Period = 127;
    int         lags = get_count("near_end_points") / GridPerUi + 3;
    real        t_tx = get_ps("t_tx");
    real        phase [2];
    real        echo_lag [2][];
    real        replica_lag [2][];
    int         bits [Period];
    logic [6:0] state = 7'h7F;
    real        i_echo = echo_scale * get("i_tx") + i_residual;
    real        i_mean = get("i_tx_mean") + i_run;
    real        k2a = get("k2a_s2d");
    real        k2b = get("k2b_s2d");
    real        k3 = get("k3_s2d");
    real        best_residual = 1.0e9;
    real        every [64];
    real        mean_at_best [2];
    real        v_offset [2];
    real        shift;

    // make the local bits as the logic sends them
    for (int k = 0; k < Period; k++) begin
      state = prbs7_next(state);
      bits[k] = state[0] ? -1 : 1;
    end

    // find the pulse of each lag at the two sampling phases
    phase[0] = even_at - t_tx - Ui * $floor((even_at - t_tx) / Ui);
    phase[1] = odd_at - t_tx - Ui * $floor((odd_at - t_tx) / Ui);
    for (int side = 0; side < 2; side++) begin
      echo_lag[side] = new[lags];
      replica_lag[side] = new[lags];
      for (int j = 0; j < lags; j++) begin
        echo_lag[side][j] = echo_response(phase[side] + j * Ui)
                          - echo_response(phase[side] + (j - 1) * Ui);
        replica_lag[side][j] = replica_response(phase[side] + j * Ui)
                             - replica_response(phase[side] + (j - 1) * Ui);
      end
    end

    // try every code
    v_offset[0] = get("v_idle_offset") + get("v_slicer_offset") + offset_e;
    v_offset[1] = get("v_idle_offset") + get("v_slicer_offset") + offset_o;
    for (int w = 0; w < 64; w++) begin
      real i_code = replica_current(w);
      real i_rep_mean = get("i_rep_mean") * w / 47.0;
      real levels [2][Period];
      real total = 0.0;
      real worst = 0.0;
      real mean [2];
      every[w] = 0.0;
      for (int side = 0; side < 2; side++) begin
        mean[side] = 0.0;
        for (int k = 0; k < Period; k++) begin
          real stage = 0.0;
          real copy = 0.0;
          real v;
          for (int j = 0; j < lags; j++) begin
            int b = bits[(k - j + lags * Period) % Period];
            stage += (i_echo * b + i_mean) * echo_lag[side][j];
            copy += (-i_code * b + i_rep_mean) * replica_lag[side][j];
          end
          v = converter(stage, k2a, k3) + converter(copy, k2b, k3) + get("v_idle_offset");
          levels[side][k] = v;
          mean[side] += v / Period;
          total += v / (2 * Period);
        end
      end
      // Only bits equal to both neighbours count: near a local edge the residual is set by
      // the sampling phase, and no code cancels it.
      for (int side = 0; side < 2; side++)
        for (int k = 0; k < Period; k++) begin
          bit settled = bits[k] == bits[(k + Period - 1) % Period]
                     && bits[k] == bits[(k + 1) % Period];
          if (settled && distance(levels[side][k], total) > worst)
            worst = distance(levels[side][k], total);
          if (distance(levels[side][k], total) > every[w]) every[w] = distance(levels[side][k], total);
        end
      if (worst < best_residual) begin
        best_residual = worst;
        w_best = w;
        mean_at_best = mean;
      end
    end

    // set the trims against the mean at the best code
    os_e_best = trim_code(mean_at_best[0] - get("v_idle_offset") + v_offset[0]);
    os_o_best = trim_code(mean_at_best[1] - get("v_idle_offset") + v_offset[1]);

    // find the strobe phase that puts cke on a local echo crossing
    shift = (echo_crossing - phase[0]) / Ui;
    $display("halsum_model: sampling phases after the local bit start %.1f and %.1f ps",
             phase[0], phase[1]);
    $display("halsum_model: w_best = %0d, os_e_best = %0d, os_o_best = %0d", w_best, os_e_best,
             os_o_best);
    $display("halsum_model: residual at w_best %.2f mV on settled bits, %.2f mV on every bit",
             best_residual * 1.0e3, every[w_best] * 1.0e3);
    $display("halsum_model: echo_crossing_strobe_phase_ui = %.4f",
             strobe_phase_ui + shift - $floor(strobe_phase_ui + shift));
  endtask

  function automatic real distance(real a, real b);
    return (a > b) ? a - b : b - a;
  endfunction

  function automatic int trim_code(real offset);
    real code = -offset / get("v_os_lsb");
    int  rounded = int'($floor(code + 0.5));
    if (rounded > 31) return 31;
    if (rounded < -32) return -32;
    return rounded;
  endfunction

  // eye file: one row per memory bit at the slicer input, while the memory sends
  int    eye_fd;
  int    row_index;
  real   row_phase;
  real   rows [Ring][GridPerUi];
  int    filled [Ring];
  logic  decided [Ring];
  logic  decision_of [Ring];
  int    local_of [Ring];
  int    even_logged;
  int    odd_logged;

  initial begin
    eye_fd = 0;
    row_index = -1;
    row_phase = 0.0;
    even_logged = 0;
    odd_logged = 0;
    for (int i = 0; i < Ring; i++) begin
      decided[i] = 1'b0;
      decision_of[i] = 1'b0;
      local_of[i] = 0;
      filled[i] = 0;
    end
  end

  function automatic int window_of(real at);
    return int'($floor((at - data_launch - strobe_delay) / Ui));
  endfunction

  function automatic real phase_in_window(real at);
    real offset = (at - data_launch - strobe_delay) / Ui;
    return offset - $floor(offset);
  endfunction

  task automatic log_decision(real instant, logic decision);
    int k = window_of(instant);
    int sent_slot = int'($floor((instant - get_ps("t_tx")) / Ui));
    if (k < 0 || sent_slot < 0) return;
    decided[ring(k)] = 1'b1;
    decision_of[ring(k)] = decision;
    local_of[ring(k)] = sent[ring(sent_slot)];
  endtask

  task automatic write_row(int k);
    ring_index_t slot = ring(k);
    if (mode[slot] == 2'd0 || filled[slot] != GridPerUi) return;
    if (eye_fd == 0) begin
      eye_fd = $fopen(eye_file, "w");
      if (eye_fd == 0) $fatal(1, "halsum_model: cannot write %s", eye_file);
      $fdisplay(eye_fd, "# halsum model slicer input, one row per memory bit");
      $fdisplay(eye_fd, "# params %s", params_file);
      $fdisplay(eye_fd, "# ui_ps %.3f", Ui);
      $fdisplay(eye_fd, "# first_phase_ui %.6f", row_phase / Ui);
      $fdisplay(eye_fd, "# even_phase_ui %.6f", phase_in_window(even_instant));
      $fdisplay(eye_fd, "# odd_phase_ui %.6f", phase_in_window(odd_instant));
      $fdisplay(eye_fd, "# columns: bit mode sent local decision, then %0d samples in mV",
                GridPerUi);
    end
    $fwrite(eye_fd, "%0d %0d %0d %0d %0d", k, mode[slot], data[slot], local_of[slot],
            decided[slot] ? int'(decision_of[slot]) : -1);
    for (int j = 0; j < GridPerUi; j++) $fwrite(eye_fd, " %.3f", rows[slot][j] * 1.0e3);
    $fwrite(eye_fd, "\n");
  endtask

  // A row leaves two windows after its own, when its decision is surely in.
  always @(posedge tick) begin
    int k;
    if (ready && eye_file != "" && cke_count > 1 && cko_count > 1) begin
      if (even_count != even_logged) begin
        log_decision(even_instant, even_decision);
        even_logged = even_count;
      end
      if (odd_count != odd_logged) begin
        log_decision(odd_instant, odd_decision);
        odd_logged = odd_count;
      end

      k = window_of(v_time);
      if (k != row_index) begin
        if (row_index >= 2) begin
          write_row(row_index - 2);
          decided[(row_index - 2) % Ring] = 1'b0;
        end
        row_index = k;
        row_phase = v_time - data_launch - strobe_delay - k * Ui;
        if (k >= 0) filled[k % Ring] = 0;
      end
      if (k >= 0 && filled[k % Ring] < GridPerUi) begin
        rows[k % Ring][filled[k % Ring]] = v_slicer;
        filled[k % Ring]++;
      end
    end
  end

  final if (eye_fd != 0) $fclose(eye_fd);

endmodule
