// Memory driver and the two neighbours
module halsum_memory
  import halsum_model_pkg::*;
#(
  parameter logic [15:0] KnownWord = halsum_pkg::KnownWord
) (
  input  logic [1:0] far_mode_i,
  input  real        launch_i,             // ps, launch of symbol 0
  input  int         word_offset_i,
  output int         data_o [Ring],        // symbols -1, 0, +1, by index modulo Ring
  output int         next1_o [Ring],
  output int         next2_o [Ring],
  output logic [1:0] mode_o [Ring],        // memory mode of each data symbol
  output int         count_o               // symbols ready, launched or half a UI ahead
);

  localparam logic [6:0] DataSeed = 7'h7F;
  localparam logic [6:0] Next1Seed = 7'h5A;
  localparam logic [6:0] Next2Seed = 7'h13;

  // The byte's mark: the known word once in every MarkPeriod words, its complement in the others
  localparam int MarkPeriod = 8;
  localparam int MarkWord = 4;

  logic [6:0] data_state;
  logic [6:0] next1_state;
  logic [6:0] next2_state;
  logic [1:0] mode;
  int         mark_words;

  // Each symbol is made half a UI before its launch, so that nothing reads it in the
  // same time step. far_mode is taken at the memory's own word boundaries.
  initial begin
    int  symbol;
    ring_index_t slot;
    real due;

    data_state = DataSeed;
    next1_state = Next1Seed;
    next2_state = Next2Seed;
    mode = 2'd0;
    mark_words = 0;
    count_o = 0;
    for (int i = 0; i < Ring; i++) begin
      data_o[i] = 0;
      next1_o[i] = 0;
      next2_o[i] = 0;
      mode_o[i] = 2'd0;
    end
    wait (ready);

    for (int k = 0; ; k++) begin
      due = launch_i + k * Ui - Ui / 2.0;
      if (due > $realtime) #(due - $realtime);
      slot = ring(k);

      // take far_mode at a word boundary
      if (k >= word_offset_i && (k - word_offset_i) % 16 == 0) begin
        if (far_mode_i == 2'd2 && mode != 2'd2) data_state = DataSeed;
        mark_words = (far_mode_i == 2'd3 && mode == 2'd3) ? mark_words + 1 : 0;
        mode = far_mode_i;
      end

      // send the data symbol
      unique case (mode)
        2'd1: symbol = KnownWord[(k - word_offset_i) % 16] ? 1 : -1;
        2'd3: symbol = (KnownWord[(k - word_offset_i) % 16] ^ (mark_words % MarkPeriod != MarkWord))
                     ? 1 : -1;
        2'd2: begin
          data_state = prbs7_next(data_state);
          symbol = data_state[0] ? 1 : -1;
        end
        default: symbol = 0;
      endcase
      data_o[slot] = symbol;
      mode_o[slot] = mode;

      // run the neighbours with the memory
      next1_state = prbs7_next(next1_state);
      next2_state = prbs7_next(next2_state);
      next1_o[slot] = (mode == 2'd0) ? 0 : (next1_state[0] ? 1 : -1);
      next2_o[slot] = (mode == 2'd0) ? 0 : (next2_state[0] ? 1 : -1);
      count_o = k + 1;
    end
  end

endmodule
