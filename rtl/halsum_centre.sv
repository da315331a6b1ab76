// Read centring engine

module halsum_centre
  import halsum_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        enable_i,
  input  logic [15:0] rx_word_i,
  input  logic [6:0]  rx_tail_i,
  output logic        done_o,
  output logic        range_o,
  output logic [5:0]  code_o,
  output logic [63:0] clean_o
);

  typedef enum logic [1:0] {
    CentreIdle,
    CentreScan,
    CentreDrain,
    CentreDone
  } centre_state_e;

  centre_state_e state_q;
  logic [5:0]    code_q;
  logic [3:0]    hold_q;

  logic [CentreTagDelay-2:0][5:0] tag_pipe_q;
  logic [CentreTagDelay-2:0]      tag_valid_q;
  logic [5:0]    tag;
  logic          tag_valid;
  logic [3:0]    age_q;
  logic          failing_q;

  logic [63:0]   clean_q;
  logic [5:0]    run_start_q;
  logic [6:0]    run_length_q;
  logic          have_q;
  logic [5:0]    chosen_start_q;
  logic [6:0]    chosen_length_q;
  logic [5:0]    longest_start_q;
  logic [6:0]    longest_length_q;
  logic          range_q;

  logic [22:0]   stream;
  logic [15:0]   violations;
  logic [15:0]   counted;
  logic          word_fails;
  logic          tag_end;
  logic          tag_clean;
  logic          run_ends;
  logic [5:0]    end_start;
  logic [6:0]    end_length;
  logic          have_next;
  logic [5:0]    chosen_start_next;
  logic [6:0]    chosen_length_next;
  logic [5:0]    longest_start_next;
  logic [6:0]    longest_length_next;
  logic [5:0]    result;
  logic          last;

  // Check the PRBS7 recurrence across the word edge
  // stream[0] is the oldest bit. The first counted word still leans on a discarded word for
  // its first seven bits, so those are left out.
  assign stream = {rx_word_i, rx_tail_i};

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      violations[i] = stream[i+7] ^ stream[i+1] ^ stream[i];
    end
  end

  assign counted    = (age_q == 4'(CentreDiscardWords)) ? 16'hFF80 : 16'hFFFF;
  assign word_fails = |(violations & counted);

  // Tag each read word with the code it was decided under
  // The word read on the CentreTagDelay-th edge after a code change is the first tagged with
  // it, and the pipeline is one register shorter because the tag is taken on that edge.
  assign tag       = tag_pipe_q[CentreTagDelay-2];
  assign tag_valid = tag_valid_q[CentreTagDelay-2];
  assign tag_end   = tag_valid && age_q == 4'(CentreCodeWords - 1);
  assign tag_clean = !failing_q && !word_fails;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      tag_pipe_q  <= '0;
      tag_valid_q <= '0;
    end else if (start_i) begin
      tag_valid_q <= '0;
    end else begin
      tag_pipe_q  <= {tag_pipe_q[CentreTagDelay-3:0], code_q};
      tag_valid_q <= {tag_valid_q[CentreTagDelay-3:0], enable_i && state_q == CentreScan};
    end
  end

  // Step the code over the whole range
  // The code register drives the deskew cell directly, so it holds its value whenever the
  // step is not running.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= CentreIdle;
      code_q  <= '0;
      hold_q  <= '0;
    end else if (start_i) begin
      state_q <= CentreScan;
      code_q  <= '0;
      hold_q  <= '0;
    end else if (enable_i) begin
      unique case (state_q)
        CentreScan: begin
          hold_q <= hold_q + 4'd1;
          if (hold_q == 4'(CentreCodeWords - 1)) begin
            hold_q <= '0;
            if (code_q == 6'(DeskewCodes - 1)) begin
              state_q <= CentreDrain;
            end else begin
              code_q <= code_q + 6'd1;
            end
          end
        end
        CentreDrain: begin
          if (last) begin
            state_q <= CentreDone;
            code_q  <= have_next ? result : '0;
          end
        end
        default: begin
        end
      endcase
    end
  end

  // Judge each code over its counted words
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      age_q     <= '0;
      failing_q <= 1'b0;
      clean_q   <= '0;
    end else if (start_i) begin
      age_q     <= '0;
      failing_q <= 1'b0;
      clean_q   <= '0;
    end else if (tag_valid) begin
      age_q <= tag_end ? 4'd0 : age_q + 4'd1;
      if (tag_end) begin
        failing_q    <= 1'b0;
        clean_q[tag] <= tag_clean;
      end else if (age_q >= 4'(CentreDiscardWords)) begin
        failing_q <= failing_q || word_fails;
      end
    end
  end

  // Close a run of clean codes at a failing code or at the top of the range
  always_comb begin
    run_ends   = 1'b0;
    end_start  = run_start_q;
    end_length = run_length_q;
    if (tag_end) begin
      if (tag_clean) begin
        end_start  = (run_length_q == '0) ? tag : run_start_q;
        end_length = run_length_q + 7'd1;
        run_ends   = tag == 6'(DeskewCodes - 1);
      end else begin
        run_ends = run_length_q != '0;
      end
    end
  end

  // Keep the lowest run within one code of the longest
  // A run one code longer than the longest so far leaves only the lowest run of that longest
  // length in the running, and a run two or more codes longer leaves itself alone.
  always_comb begin
    have_next           = have_q;
    chosen_start_next   = chosen_start_q;
    chosen_length_next  = chosen_length_q;
    longest_start_next  = longest_start_q;
    longest_length_next = longest_length_q;
    if (run_ends && end_length >= 7'(CentreMinRun)) begin
      if (!have_q || end_length > longest_length_q + 7'd1) begin
        have_next           = 1'b1;
        chosen_start_next   = end_start;
        chosen_length_next  = end_length;
        longest_start_next  = end_start;
        longest_length_next = end_length;
      end else if (end_length == longest_length_q + 7'd1) begin
        chosen_start_next   = longest_start_q;
        chosen_length_next  = longest_length_q;
        longest_start_next  = end_start;
        longest_length_next = end_length;
      end
    end
  end

  // Take the middle of the chosen run, the lower code of an even run
  assign result = chosen_start_next + 6'((chosen_length_next - 7'd1) >> 1);
  assign last   = state_q == CentreDrain && tag_end && tag == 6'(DeskewCodes - 1);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      run_start_q      <= '0;
      run_length_q     <= '0;
      have_q           <= 1'b0;
      chosen_start_q   <= '0;
      chosen_length_q  <= '0;
      longest_start_q  <= '0;
      longest_length_q <= '0;
      range_q          <= 1'b0;
    end else if (start_i) begin
      run_start_q      <= '0;
      run_length_q     <= '0;
      have_q           <= 1'b0;
      chosen_start_q   <= '0;
      chosen_length_q  <= '0;
      longest_start_q  <= '0;
      longest_length_q <= '0;
      range_q          <= 1'b0;
    end else if (tag_end) begin
      run_start_q      <= end_start;
      run_length_q     <= (tag_clean && !run_ends) ? end_length : '0;
      have_q           <= have_next;
      chosen_start_q   <= chosen_start_next;
      chosen_length_q  <= chosen_length_next;
      longest_start_q  <= longest_start_next;
      longest_length_q <= longest_length_next;
      if (last) begin
        range_q <= !have_next;
      end
    end
  end

  assign done_o  = state_q == CentreDone;
  assign range_o = range_q;
  assign code_o  = code_q;
  assign clean_o = clean_q;

endmodule
