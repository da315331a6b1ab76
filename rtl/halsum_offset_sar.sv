// Slicer offset search

module halsum_offset_sar
  import halsum_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic        every_i,
  input  logic [15:0] rx_word_i,
  input  logic [15:0] sent_i,
  output logic        done_o,
  output logic        range_o,
  output logic [5:0]  code_even_o,
  output logic [5:0]  code_odd_o
);

  typedef enum logic [2:0] {
    SarIdle,
    SarOnes,
    SarZeros,
    SarMean,
    SarDone
  } sar_state_e;

  // Codes are kept in offset binary here (0 is -32, 32 is 0, 63 is +31)
  sar_state_e       state_q;
  logic [2:0]       bit_q;
  logic [3:0]       phase_q;
  logic [1:0][5:0]  level_q;
  logic [1:0][5:0]  ones_level_q;
  logic [1:0][5:0]  final_q;
  logic [1:0][4:0]  count_q;
  logic [1:0][4:0]  ones_q;
  logic             range_q;
  logic             every_q;

  logic             polarity;
  logic             counting;
  logic             last_word;
  logic [1:0][5:0]  trial;
  logic [1:0][4:0]  count_next;
  logic [1:0][4:0]  ones_next;
  logic [1:0][5:0]  level_next;
  logic [1:0][6:0]  mean;
  logic             at_rail;
  logic [15:0]      decisions;

  // Split the read word by slicer
  always_comb begin
    for (int s = 0; s < 2; s++) begin
      for (int k = 0; k < 8; k++) begin
        decisions[8*s+k] = rx_word_i[2*k+s];
      end
    end
  end

  assign polarity  = state_q == SarOnes;
  assign counting  = phase_q >= 4'(DecisionSkip);
  assign last_word = phase_q == 4'(OffsetTrialWords - 1);

  // Count the first 16 decisions on the sent level
  // Even read bits are even-slicer decisions and odd bits odd-slicer decisions.
  always_comb begin
    for (int s = 0; s < 2; s++) begin
      logic [7:0] level_bits;
      logic [7:0] taken;
      logic [4:0] need;
      logic [3:0] earlier;
      need = 5'(OffsetDecisions) - count_q[s];
      for (int k = 0; k < 8; k++) begin
        level_bits[k] = every_q || sent_i[2*k+s] == polarity;
      end
      for (int k = 0; k < 8; k++) begin
        earlier = '0;
        for (int m = 0; m < 8; m++) begin
          if (m < k) begin
            earlier = earlier + 4'(level_bits[m]);
          end
        end
        taken[k] = counting && level_bits[k] && {1'b0, earlier} < need;
      end
      count_next[s] = count_q[s] + popcount16({8'b0, taken});
      ones_next[s]  = ones_q[s] + popcount16({8'b0, taken & decisions[8*s +: 8]});
    end
  end

  // Decide the trial bit
  // Decisions mostly one mean the trial code is too high, so its bit is dropped.
  always_comb begin
    for (int s = 0; s < 2; s++) begin
      trial[s]      = level_q[s] | (6'd1 << bit_q);
      level_next[s] = ({ones_next[s], 1'b0} > {1'b0, count_next[s]}) ? level_q[s] : trial[s];
      mean[s]       = ({1'b0, ones_level_q[s]} + {1'b0, level_q[s]} + 7'd1) >> 1;
    end
  end

  // Flag the range on the stored mean only
  // A residual echo beyond the trim range drives the one and zero searches to
  // opposite ends with a good mean, and the echo step then judges the echo. An
  // offset beyond the range, or a stuck slicer, puts both at one end.
  assign at_rail = mean[0][5:0] == 6'd0 || mean[0][5:0] == 6'd63 ||
                   mean[1][5:0] == 6'd0 || mean[1][5:0] == 6'd63;

  // Step through six bits, on ones and then on zeros
  // A search on every decision needs one pass, so it keeps its code as the mean of two equal
  // levels.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      every_q      <= 1'b0;
      state_q      <= SarIdle;
      bit_q        <= 3'd5;
      phase_q      <= '0;
      level_q      <= '0;
      ones_level_q <= '0;
      final_q      <= {6'd32, 6'd32};
      count_q      <= '0;
      ones_q       <= '0;
      range_q      <= 1'b0;
    end else if (start_i) begin
      every_q <= every_i;
      state_q <= SarOnes;
      bit_q   <= 3'd5;
      phase_q <= '0;
      level_q <= '0;
      count_q <= '0;
      ones_q  <= '0;
      range_q <= 1'b0;
    end else if (state_q == SarOnes || state_q == SarZeros) begin
      if (!last_word) begin
        phase_q <= phase_q + 4'd1;
        count_q <= count_next;
        ones_q  <= ones_next;
      end else begin
        phase_q <= '0;
        count_q <= '0;
        ones_q  <= '0;
        if (bit_q != 3'd0) begin
          bit_q   <= bit_q - 3'd1;
          level_q <= level_next;
        end else begin
          bit_q   <= 3'd5;
          level_q <= '0;
          if (every_q) begin
            state_q      <= SarMean;
            ones_level_q <= level_next;
            level_q      <= level_next;
          end else if (state_q == SarOnes) begin
            state_q      <= SarZeros;
            ones_level_q <= level_next;
          end else begin
            state_q <= SarMean;
            level_q <= level_next;
          end
        end
      end
    end else if (state_q == SarMean) begin
      state_q    <= SarDone;
      range_q    <= at_rail;
      final_q[0] <= mean[0][5:0];
      final_q[1] <= mean[1][5:0];
    end
  end

  // Drive trial codes while searching and the mean afterwards
  always_comb begin
    if (state_q == SarOnes || state_q == SarZeros) begin
      code_even_o = trial[0] ^ 6'h20;
      code_odd_o  = trial[1] ^ 6'h20;
    end else if (state_q == SarMean) begin
      code_even_o = mean[0][5:0] ^ 6'h20;
      code_odd_o  = mean[1][5:0] ^ 6'h20;
    end else begin
      code_even_o = final_q[0] ^ 6'h20;
      code_odd_o  = final_q[1] ^ 6'h20;
    end
  end

  assign done_o  = state_q == SarDone;
  assign range_o = range_q;

endmodule
