// Local driver and echo replica
module halsum_driver
  import halsum_model_pkg::*;
(
  input  logic       tick_i,
  input  logic       ck_q_i,
  input  logic [3:0] d_i,
  input  logic       idle_i,
  input  logic [5:0] w_i,
  input  real        echo_scale_i,         // echo current against the replica
  input  real        i_residual_i,         // A, extra echo, sign following the sent bit
  input  real        i_run_i,              // A, extra mean pad current while the driver runs
  output real        i_pad_o,              // A, Norton current into the pad, mean of the last grid step
  output real        i_rep_o,              // A, echo_dac current into the copy, same
  output int         sent_o [Ring]         // sent symbol of each UI slot, 0 in idle
);

  real echo_level [Ring];                  // pad current of each UI slot
  real replica_level [Ring];
  real line_pulse[];                       // line's near-end echo of a unit slot current, on the grid
  int  near_span;
  real line_offset;
  real i_tx;
  real i_tx_mean;
  real i_rep_mean;
  real t_tx;
  real t_rep_skew;
  real launch_edge;

  initial begin
    int  points;
    real near_end[];
    i_pad_o = 0.0;
    i_rep_o = 0.0;
    launch_edge = 0.0;
    for (int i = 0; i < Ring; i++) begin
      echo_level[i] = 0.0;
      replica_level[i] = 0.0;
      sent_o[i] = 0;
    end
    wait (ready);

    i_tx = get("i_tx");
    i_tx_mean = get("i_tx_mean");
    i_rep_mean = get("i_rep_mean");
    t_tx = get_ps("t_tx");
    t_rep_skew = get_ps("t_rep_skew");

    // The stage's own bench has the pad capacitance, so only the line's slow near-end echo
    // is added here: the near-end step less its ideal value, after its first grid step.
    points = get_count("near_end_points");
    near_end = new[points];
    foreach (near_end[j])
      near_end[j] = (j == 0) ? 0.0 : table_entry("near_end_step", j) - 1.0;
    near_span = int'($ceil(points * Grid / Ui)) + 1;
    line_offset = grid_offset(t_tx + Grid / 2.0);
    shifted_pulse(near_end, 0.0, line_offset, near_span, line_pulse);
    if (near_span + 2 > Ring) $fatal(1, "halsum_driver: the near-end response is too long");
  end

  // mux4 sends d[0] on the ck270 rise 3 UI after the ck0 rise that launched the word.
  // d is read half a period after that rise, clear of its own launch.
  always @(posedge ck_q_i) launch_edge = $realtime;

  always @(negedge ck_q_i) begin
    int  first;
    ring_index_t slot;
    int  symbol;
    real replica;

    if (ready) begin
      first = int'($floor(launch_edge / Ui + 0.5)) + 3;
      replica = replica_current(int'(w_i));
      for (int j = 0; j < 4; j++) begin
        slot = ring(first + j);
        symbol = idle_i ? 0 : (d_i[j] ? 1 : -1);
        sent_o[slot] = symbol;
        if (idle_i) begin
          echo_level[slot] = 0.0;
          replica_level[slot] = 0.0;
        end else begin
          echo_level[slot] = (echo_scale_i * i_tx + i_residual_i) * symbol + i_tx_mean + i_run_i;
          replica_level[slot] = -replica * symbol + i_rep_mean * w_i / 47.0;
        end
      end
    end
  end

  function automatic real level(const ref real levels[Ring], input int k);
    return (k < 0) ? 0.0 : levels[k % Ring];
  endfunction

  // mean over the grid step ending now of a current that steps at every slot start
  function automatic real mean_step(const ref real levels[Ring], input real offset,
                                    input real now);
    int  k = int'($floor((now - offset) / Ui));
    real start = k * Ui + offset;
    if (start > now - Grid)
      return (level(levels, k - 1) * (start - now + Grid) + level(levels, k) * (now - start)) / Grid;
    return level(levels, k);
  endfunction

  function automatic real line_echo(real at);
    int  newest = int'($floor((at - t_tx) / Ui));
    int  phase = int'($floor((at - t_tx - newest * Ui - line_offset) / Grid + 0.5));
    real total = 0.0;
    for (int i = 0; i < near_span; i++) begin
      real current = level(echo_level, newest - i);
      if (current != 0.0) total += current * line_pulse[phase + i * GridPerUi];
    end
    return total;
  endfunction

  always @(posedge tick_i) begin
    real now;
    now = $realtime;
    i_pad_o = mean_step(echo_level, t_tx, now) + line_echo(now - Grid / 2.0);
    i_rep_o = mean_step(replica_level, t_tx + t_rep_skew, now);
  end

endmodule
