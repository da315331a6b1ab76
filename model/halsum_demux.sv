// 2:4 demux with its divide-by-2
module halsum_demux
  import halsum_model_pkg::*;
(
  input  logic       tick_i,
  input  real        clock_time_i,         // ps, latest cke rise (ck4ref)
  input  int         clock_count_i,
  input  logic       even_i,
  input  int         even_count_i,
  input  real        even_ready_i,         // ps, when the latest even decision is out
  input  logic       odd_i,
  input  int         odd_count_i,
  input  real        odd_ready_i,
  input  real        delay_i,              // ps, extra delay of ck4 and q
  output logic       ck4_o,
  output logic [3:0] q_o
);

  localparam int Events = 32;

  real t_ck4;
  real t_demux_q;

  // decisions by index: even decision n is taken on cke rise n, odd n on the cko rise after
  logic even_bits [4];
  logic odd_bits [4];
  real  even_ready [4];
  real  odd_ready [4];
  int   even_seen;
  int   odd_seen;

  // cke rises, known ahead, taken in order once they are due
  real  clock_times [4];
  int   clocks_seen;
  int   clocks_done;

  // output changes waiting for their time
  real        event_time [Events];
  logic       event_ck4 [Events];          // 1 for a ck4 change, 0 for q
  logic [3:0] event_value [Events];
  int         event_count;

  initial begin
    ck4_o = 1'b0;
    q_o = 4'b0000;
    even_seen = 0;
    odd_seen = 0;
    clocks_seen = 0;
    clocks_done = 0;
    event_count = 0;
    for (int i = 0; i < 4; i++) begin
      even_bits[i] = 1'b0;
      odd_bits[i] = 1'b0;
    end
    wait (ready);
    t_ck4 = get_ps("t_ck4");
    t_demux_q = get_ps("t_demux_q");
  end

  task automatic schedule(real at, logic is_ck4, logic [3:0] value);
    if (event_count == Events) $fatal(1, "halsum_demux: too many pending output changes");
    event_time[event_count] = at;
    event_ck4[event_count] = is_ck4;
    event_value[event_count] = value;
    event_count++;
  endtask

  // The slicers decide at the posedge, so their decisions are read at the negedge.
  always @(negedge tick_i) begin
    int   edge_index;
    real  rise;
    int   kept;

    if (ready) begin
      // collect decisions
      if (even_count_i != even_seen) begin
        even_bits[even_seen % 4] = even_i;
        even_ready[even_seen % 4] = even_ready_i;
        even_seen = even_count_i;
      end
      if (odd_count_i != odd_seen) begin
        odd_bits[odd_seen % 4] = odd_i;
        odd_ready[odd_seen % 4] = odd_ready_i;
        odd_seen = odd_count_i;
      end

      if (clock_count_i != clocks_seen) begin
        clock_times[clocks_seen % 4] = clock_time_i;
        clocks_seen = clock_count_i;
      end

      // The divider toggles on every cke rise and starts high on the first one. On each
      // rise of ck4 the two cke periods before it leave as one group, q[0] the earliest.
      if (clocks_done < clocks_seen && clock_times[clocks_done % 4] <= $realtime) begin
        edge_index = clocks_done;
        rise = clock_times[clocks_done % 4] + t_ck4 + delay_i;
        clocks_done++;
        schedule(rise, 1'b1, {3'b000, edge_index % 2 == 0});
        if (edge_index % 2 == 0 && edge_index >= 2) begin
          if (even_seen < edge_index || odd_seen < edge_index
              || even_ready[(edge_index - 1) % 4] > rise || odd_ready[(edge_index - 1) % 4] > rise)
            $fatal(1, "halsum_demux: decisions of cke rise %0d are late", edge_index - 1);
          schedule(rise + t_demux_q, 1'b0, {odd_bits[(edge_index - 1) % 4],
                                            even_bits[(edge_index - 1) % 4],
                                            odd_bits[(edge_index - 2) % 4],
                                            even_bits[(edge_index - 2) % 4]});
        end
      end

      // apply changes that are due
      kept = 0;
      for (int i = 0; i < event_count; i++) begin
        if (event_time[i] <= $realtime) begin
          if (event_ck4[i]) ck4_o = event_value[i][0];
          else q_o = event_value[i];
        end else begin
          event_time[kept] = event_time[i];
          event_ck4[kept] = event_ck4[i];
          event_value[kept] = event_value[i];
          kept++;
        end
      end
      event_count = kept;
    end
  end

endmodule
