// Stage, copy, converter and followers
module halsum_frontend
  import halsum_model_pkg::*;
(
  input  logic tick_i,
  input  real  i_far_i,                    // A, Norton current of the line at the pad
  input  real  i_pad_i,                    // A, local driver into the pad
  input  real  i_rep_i,                    // A, echo_dac into the copy
  output real  v_o,                        // V, slicer input outp - outn
  output real  v_time_o                    // ps, instant that v_o stands for
);

  // Step responses of stage and copy at the followers, 0 to 1, differenced. Each input is
  // the mean over its grid step, so these give the response to an edge anywhere inside it.
  real echo_taps[];
  real replica_taps[];
  real step_first;

  // input histories, written twice so that a window never wraps
  real stage_in[];
  real copy_in[];
  int  taps;
  int  newest;

  real division_ratio;
  real z_t;
  real z_copy;
  real a_s2d;
  real a_fvf;
  real k2a_s2d;
  real k2b_s2d;
  real k3_s2d;
  real v_idle_offset;

  initial begin
    int points;
    v_o = 0.0;
    v_time_o = 0.0;
    newest = 0;
    wait (ready);

    points = get_count("step_points");
    taps = points - 1;
    echo_taps = new[taps];
    replica_taps = new[taps];
    foreach (echo_taps[m]) begin
      echo_taps[m] = table_entry("echo_step", m + 1) - table_entry("echo_step", m);
      replica_taps[m] = table_entry("replica_step", m + 1) - table_entry("replica_step", m);
    end
    step_first = get_ps("step_first");
    stage_in = new[2 * taps];
    copy_in = new[2 * taps];
    foreach (stage_in[j]) begin
      stage_in[j] = 0.0;
      copy_in[j] = 0.0;
    end

    division_ratio = division();
    z_t = get("z_t");
    z_copy = z_t_copy();
    a_s2d = get("a_s2d");
    a_fvf = get("a_fvf");
    k2a_s2d = get("k2a_s2d");
    k2b_s2d = get("k2b_s2d");
    k3_s2d = get("k3_s2d");
    v_idle_offset = get("v_idle_offset");
  end

  function automatic real filtered(const ref real history[], const ref real weights[]);
    real total = 0.0;
    for (int m = 0; m < taps; m++) total += weights[m] * history[newest + taps - m];
    return total;
  endfunction

  // The inputs settle at the posedge, so the outputs are made at the negedge.
  always @(negedge tick_i) begin
    real i_stage;
    real i_copy;
    real v_tout;
    real v_cout;

    if (ready) begin
      // divide the current between the line and R_in, the copy at a quarter scale on both sides
      i_stage = (i_far_i + i_pad_i) * division_ratio;
      i_copy = i_rep_i * division_ratio;
      newest = (newest + 1) % taps;
      stage_in[newest] = i_stage;
      stage_in[newest + taps] = i_stage;
      copy_in[newest] = i_copy;
      copy_in[newest + taps] = i_copy;

      v_tout = -z_t * filtered(stage_in, echo_taps);
      v_cout = -z_copy * filtered(copy_in, replica_taps);

      // Units A and B each bend, so echo and signal mix before they sum.
      v_o = converter(-a_fvf * a_s2d * v_tout, k2a_s2d, k3_s2d)
          + converter(-a_fvf * a_s2d * v_cout, k2b_s2d, k3_s2d) + v_idle_offset;
      v_time_o = $realtime - Grid / 2.0 + step_first;
    end
  end

endmodule
