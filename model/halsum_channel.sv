// Channel from the memory to the pad, with near-end crosstalk
module halsum_channel
  import halsum_model_pkg::*;
(
  input  logic tick_i,
  input  real  launch_i,                   // ps, launch of symbol 0
  input  int   data_i [Ring],
  input  int   next1_i [Ring],
  input  int   next2_i [Ring],
  input  real  next1_launch_i,             // ps, launch of the neighbours' symbol 0
  input  real  next2_launch_i,
  input  int   count_i,
  output real  i_far_o                     // A, Norton current at the pad, mean of the last grid step
);

  // Symbol pulses on the grid of this launch phase, the channel's as near-end volts per
  // ampere of the memory's drive and the neighbours' as Norton amperes.
  real data_pulse[];
  real next1_pulse[];
  real next2_pulse[];
  int  data_span;
  int  next_span;
  real offset;
  real i_rx;
  real r_line;

  initial begin
    real step[];
    real first;
    i_far_o = 0.0;
    wait (ready);

    // Samples fall half a grid step before each posedge.
    offset = grid_offset(launch_i + Grid / 2.0);

    step = new[get_count("channel_points")];
    foreach (step[j]) step[j] = table_entry("channel_step", j);
    first = get_ps("channel_first");
    data_span = int'($ceil((first + step.size() * Grid) / Ui)) + 1;
    shifted_pulse(step, first, offset, data_span, data_pulse);

    step = new[get_count("next_points")];
    foreach (step[j]) step[j] = table_entry("next_step", j);
    next_span = int'($ceil(step.size() * Grid / Ui)) + 1;
    shifted_pulse(step, 0.0, grid_offset(next1_launch_i + Grid / 2.0), next_span, next1_pulse);
    shifted_pulse(step, 0.0, grid_offset(next2_launch_i + Grid / 2.0), next_span, next2_pulse);

    i_rx = get("i_rx");
    r_line = get("r_line");
    if (data_span + 2 > Ring) $fatal(1, "halsum_channel: the channel is longer than the symbol ring");
  end

  function automatic real response(const ref int symbols[Ring], const ref real pulse[],
                                   input int span, input int newest, input int phase);
    real total = 0.0;
    for (int i = 0; i < span && i <= newest; i++) begin
      int symbol = symbols[(newest - i) % Ring];
      if (symbol != 0) total += symbol * pulse[phase + i * GridPerUi];
    end
    return total;
  endfunction

  // The waves here are smooth, so the sample at the middle of a grid step stands for its mean.
  // newest symbol launched by now, and the grid phase of now after its launch
  function automatic int newest_at(real now, real launch);
    return int'($floor((now - launch) / Ui));
  endfunction

  function automatic int phase_at(real now, real launch, int newest);
    return int'($floor((now - launch - newest * Ui - grid_offset(launch + Grid / 2.0)) / Grid + 0.5));
  endfunction

  always @(posedge tick_i) begin
    real now;
    int  newest;
    int  phase;
    int  newest1;
    int  newest2;
    real v_near;
    real i_next;

    if (ready) begin
      now = $realtime - Grid / 2.0;
      newest = newest_at(now, launch_i);
      phase = int'($floor((now - launch_i - newest * Ui - offset) / Grid + 0.5));
      if (newest >= count_i) $fatal(1, "halsum_channel: symbol %0d is not ready", newest);
      if (count_i - newest + data_span > Ring)
        $fatal(1, "halsum_channel: the data lags the memory by more than the symbol ring holds");
      if (newest >= 0) begin
        v_near = i_rx * response(data_i, data_pulse, data_span, newest, phase);

        // The neighbours run on launches of their own, the memory's or their own drivers'.
        newest1 = newest_at(now, next1_launch_i);
        newest2 = newest_at(now, next2_launch_i);
        i_next = response(next1_i, next1_pulse, next_span, newest1,
                          phase_at(now, next1_launch_i, newest1))
               + response(next2_i, next2_pulse, next_span, newest2,
                          phase_at(now, next2_launch_i, newest2));

        // A matched line drives the pad with twice its wave behind 50 ohm.
        i_far_o = 2.0 * v_near / r_line + i_next;
      end
    end
  end

endmodule
