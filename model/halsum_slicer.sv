// StrongARM slicer with its trim DAC
module halsum_slicer
  import halsum_model_pkg::*;
(
  input  logic       tick_i,
  input  real        v_i,                  // V, slicer input
  input  real        v_time_i,             // ps
  input  real        clock_time_i,         // ps, latest rise of this slicer's clock
  input  int         clock_count_i,
  input  logic [5:0] os_i,                 // trim, two's complement
  input  real        offset_i,             // V, extra offset at the input
  input  real        noise_i,              // V rms, extra noise at the input
  input  int         stuck_i,              // 0 or 1 holds the decision, -1 lets it work
  input  int         seed_i,
  output logic       decision_o,
  output int         count_o,              // decisions made
  output real        sample_time_o,        // ps, instant of the latest decision
  output real        ready_time_o          // ps, when it reaches the output
);

  localparam int Pending = 8;

  real t_aperture;
  real t_clk_q;
  real v_os_lsb;
  real v_slicer_offset;
  real v_noise;
  longint unsigned noise_state;

  // sampling instants waiting for the input to pass them
  real instants [Pending];
  int  first;
  int  queued;
  int  clocks_seen;
  real v_last;
  real t_last;

  initial begin
    decision_o = 1'b0;
    count_o = 0;
    sample_time_o = 0.0;
    ready_time_o = 0.0;
    first = 0;
    queued = 0;
    clocks_seen = 0;
    v_last = 0.0;
    t_last = -1.0;
    wait (ready);
    t_aperture = get_ps("t_aperture");
    t_clk_q = get_ps("t_clk_q");
    v_os_lsb = get("v_os_lsb");
    v_slicer_offset = get("v_slicer_offset");
    v_noise = $sqrt(get("v_noise") ** 2 + noise_i ** 2);
    noise_state = 64'h9E3779B97F4A7C15 ^ longint'(seed_i);
  end

  // The input arrives at the negedge, so clock and input are both read at the posedge.
  always @(posedge tick_i) begin
    real instant;
    real v;
    real trim;

    if (ready) begin
      if (clock_count_i != clocks_seen) begin
        if (queued == Pending) $fatal(1, "halsum_slicer: sampling instants pile up");
        instants[(first + queued) % Pending] = clock_time_i + t_aperture;
        queued++;
        clocks_seen = clock_count_i;
      end

      while (queued > 0 && instants[first] <= v_time_i && t_last >= 0.0) begin
        instant = instants[first];
        if (instant < t_last) $fatal(1, "halsum_slicer: sampling instant %f ps already passed", instant);

        // take the input at the instant, then add offsets and noise
        v = v_last + (v_i - v_last) * (instant - t_last) / (v_time_i - t_last);
        trim = $signed(os_i) * v_os_lsb;
        if (stuck_i == 0 || stuck_i == 1) decision_o = stuck_i[0];
        else begin
          noise_state = xorshift(xorshift(noise_state));
          decision_o = v + v_slicer_offset + trim + offset_i + v_noise * gauss(noise_state) > 0.0;
        end
        sample_time_o = instant;
        ready_time_o = instant + t_clk_q;
        count_o++;
        first = (first + 1) % Pending;
        queued--;
      end
      v_last = v_i;
      t_last = v_time_i;
    end
  end

endmodule
