// Read strobe path with its deskew cell
module halsum_strobe
  import halsum_model_pkg::*;
(
  input  logic tick_i,
  input  real  launch_i,                   // ps, memory launch of symbol 0
  input  real  eo_skew_i,                  // ps, extra delay of cko
  input  real  skew_i,                     // ps, extra delay of the strobe against its data
  input  logic [5:0] deskew_i,             // deskew code from the logic
  input  real  stop_i,                     // ps, the strobe stops here
  input  real  pause_i,                    // ps, for this long
  output real  cke_time_o,                 // ps, latest cke rise, published a UI early
  output int   cke_count_o,
  output real  cko_time_o,                 // ps, latest cko rise, same
  output int   cko_count_o,
  output real  delay_o                     // ps, memory launch to the strobe's rising crossing
);

  real t_strobe;
  real t_eo_skew;

  // The strobe passes the same channel and a zero-weight copy of the front end as the data,
  // so its crossing delay is found once by sending the memory's 1010 pattern through the
  // channel step and the front end's echo step on the model grid.
  function automatic real crossing_delay();
    localparam int Symbols = 96;
    real channel[];
    real pulse[];
    real taps[];
    real wave[];
    real level[];
    real first = get_ps("channel_first");
    int  span;
    int  points = Symbols * GridPerUi;

    channel = new[get_count("channel_points")];
    foreach (channel[j]) channel[j] = table_entry("channel_step", j);
    span = int'($ceil((first + channel.size() * Grid) / Ui)) + 1;
    shifted_pulse(channel, first, -Grid / 2.0, span, pulse);
    taps = new[get_count("step_points") - 1];
    foreach (taps[m]) taps[m] = table_entry("echo_step", m + 1) - table_entry("echo_step", m);

    // sum the line current at mid step, symbol k launched at k UI and rising on even k
    wave = new[points];
    foreach (wave[n]) begin
      wave[n] = 0.0;
      for (int i = 0; i < span; i++) begin
        int k = n / GridPerUi - i;
        if (k >= 0) wave[n] += ((k % 2 == 0) ? 1.0 : -1.0) * pulse[n % GridPerUi + i * GridPerUi];
      end
    end

    // filter it through the front end, sample n standing for n grid steps plus step_first
    level = new[points];
    foreach (level[n]) begin
      level[n] = 0.0;
      for (int m = 0; m < taps.size() && m <= n; m++) level[n] += taps[m] * wave[n - m];
    end

    // find the rising crossing in the last two UI, and the even symbol that made it
    for (int n = points - 2 * GridPerUi; n < points; n++) begin
      if (level[n - 1] < 0.0 && level[n] >= 0.0) begin
        real crossing = (n - 1 + level[n - 1] / (level[n - 1] - level[n])) * Grid
                      + get_ps("step_first");
        real since = crossing - first;
        return first + since - 2.0 * Ui * $floor(since / (2.0 * Ui));
      end
    end
    $fatal(1, "halsum_strobe: the strobe pattern does not cross its mean");
    return 0.0;
  endfunction

  // Deskew delay of each code against code 0
  real deskew_delays [64];

  task automatic load_deskew();
    if (get_count("deskew_points") != 64)
      $fatal(1, "halsum_strobe: deskew_points must be 64, not %g", get("deskew_points"));
    foreach (deskew_delays[c]) deskew_delays[c] = get_ps($sformatf("deskew_delay_%0d", c));
    if (deskew_delays[0] != 0.0)
      $fatal(1, "halsum_strobe: deskew_delay_0 must be 0, the table is taken against code 0");
  endtask

  // edge plan of the deskew cell's output
  int  source_edge;
  bit  rise_planned;
  real planned_rise;
  real last_fall;
  real next_cko;

  initial begin
    cke_time_o = 0.0;
    cko_time_o = 0.0;
    cke_count_o = 0;
    cko_count_o = 0;
    delay_o = 0.0;
    source_edge = 0;
    rise_planned = 1'b0;
    planned_rise = 0.0;
    last_fall = 0.0;
    next_cko = 0.0;
    wait (ready);
    t_strobe = get_ps("t_strobe");
    t_eo_skew = get_ps("t_eo_skew");
    load_deskew();
    delay_o = crossing_delay();
    $display("halsum_strobe: memory launch to strobe crossing %.1f ps, to cke %.1f ps",
             delay_o, delay_o + t_strobe);
    $display("halsum_strobe: deskew range %.1f ps from code 0 to code 63", deskew_delays[63]);
  end

  // rising edge of source edge k through a deskew delay
  function automatic real source_rise(int k, real deskew);
    return launch_i + 2.0 * k * Ui + delay_o + t_strobe + skew_i + deskew;
  endfunction

  // The deskew cell takes a new code while its output is low, at the falling edge. The next
  // rise is then the first rise of the new delay at least MinLowUi after that fall, so a small
  // step only stretches or shortens one low phase, and a large one slips whole strobe cycles
  // with no runt pulse.
  localparam real MinLowUi = 0.8;

  // Rising output edges give cke and falling ones cko, as clkbuf does. Each edge is published
  // up to a UI ahead, so that a slicer knows its instant before the input gets there.
  always @(posedge tick_i) begin
    int  k;
    real deskew;
    if (ready) begin
      if (!rise_planned && cke_count_o == cko_count_o
          && (cke_count_o == 0 || $realtime >= last_fall)) begin
        k = source_edge;
        deskew = deskew_delays[deskew_i];
        planned_rise = source_rise(k, deskew);
        if (cke_count_o == 0) begin
          while (planned_rise < $realtime + Ui) begin
            k++;
            planned_rise += 2.0 * Ui;
          end
        end else begin
          while (planned_rise < last_fall + MinLowUi * Ui) begin
            k++;
            planned_rise += 2.0 * Ui;
          end
          while (planned_rise - 2.0 * Ui >= last_fall + MinLowUi * Ui) begin
            k--;
            planned_rise -= 2.0 * Ui;
          end
        end
        while (pause_i > 0.0 && planned_rise >= stop_i && planned_rise < stop_i + pause_i) begin
          k++;
          planned_rise += 2.0 * Ui;
        end
        source_edge = k;
        rise_planned = 1'b1;
      end

      if (rise_planned && planned_rise - Ui <= $realtime) begin
        cke_time_o = planned_rise;
        cke_count_o++;
        rise_planned = 1'b0;
        last_fall = planned_rise + Ui;
        next_cko = last_fall + t_eo_skew + eo_skew_i;
        source_edge++;
      end

      if (cko_count_o < cke_count_o && next_cko - Ui <= $realtime) begin
        cko_time_o = next_cko;
        cko_count_o++;
      end
    end
  end

endmodule
