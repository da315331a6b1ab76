// Read strobe path as a delay
module halsum_strobe
  import halsum_model_pkg::*;
(
  input  logic tick_i,
  input  real  launch_i,                   // ps, memory launch of symbol 0
  input  real  eo_skew_i,                  // ps, extra delay of cko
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

  initial begin
    cke_time_o = 0.0;
    cko_time_o = 0.0;
    cke_count_o = 0;
    cko_count_o = 0;
    delay_o = 0.0;
    wait (ready);
    t_strobe = get_ps("t_strobe");
    t_eo_skew = get_ps("t_eo_skew");
    delay_o = crossing_delay();
    $display("halsum_strobe: memory launch to strobe crossing %.1f ps, to cke %.1f ps",
             delay_o, delay_o + t_strobe);
  end

  // Rising crossings give cke and falling ones cko, as clk_shaper and clkbuf do. Each edge
  // is published a UI ahead, so that a slicer knows its instant before the input gets there.
  always @(posedge tick_i) begin
    real next_cke;
    real next_cko;
    if (ready) begin
      next_cke = launch_i + 2.0 * cke_count_o * Ui + delay_o + t_strobe;
      if (next_cke - Ui <= $realtime) begin
        cke_time_o = next_cke;
        cke_count_o++;
      end
      if (cko_count_o < cke_count_o) begin
        next_cko = launch_i + (2.0 * cko_count_o + 1.0) * Ui + delay_o + t_strobe
                 + t_eo_skew + eo_skew_i;
        if (next_cko - Ui <= $realtime) begin
          cko_time_o = next_cko;
          cko_count_o++;
        end
      end
    end
  end

endmodule
