// Loopback lag search

module halsum_lag_search
  import halsum_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [15:0] rx_word_i,
  input  logic [15:0] tx_word_i,
  output logic        done_o,
  output logic [6:0]  lag_o
);

  typedef enum logic [2:0] {
    LagIdle,
    LagWait,
    LagCapture,
    LagScan,
    LagLast,
    LagDone
  } lag_state_e;

  lag_state_e   state_q;
  logic [3:0]   count_q;
  logic [127:0] rx_q;
  logic [111:0] tx_q;
  logic [126:0] shifted_q;
  logic [6:0]   scan_q;
  logic [127:0] same;
  logic [39:0]  part;
  logic [23:0]  pairs;
  logic [6:0]   agree;
  logic [6:0]   agree_q;
  logic [6:0]   agree_lag_q;
  logic         agree_valid_q;
  logic [6:0]   best_q;
  logic [6:0]   best_lag_q;

  // Count agreements at the lag under test
  // The sent bits span one PRBS period, so rotating them by one bit moves the lag by one bit.
  assign same = {1'b0, rx_q[126:0] ~^ shifted_q};

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      part[5*i +: 5] = popcount16(same[16*i +: 16]);
    end
    for (int i = 0; i < 4; i++) begin
      pairs[6*i +: 6] = {1'b0, part[10*i +: 5]} + {1'b0, part[10*i+5 +: 5]};
    end
    agree = 7'(({1'b0, pairs[5:0]} + {1'b0, pairs[11:6]}) +
               ({1'b0, pairs[17:12]} + {1'b0, pairs[23:18]}));
  end

  // Capture, then scan lags 0 to 126
  // Lag 127 is lag 0 again on a 127-bit period, so it is not scanned.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q   <= LagIdle;
      count_q   <= '0;
      rx_q      <= '0;
      tx_q      <= '0;
      shifted_q <= '0;
      scan_q    <= '0;
    end else if (start_i) begin
      state_q <= LagWait;
      count_q <= '0;
    end else begin
      unique case (state_q)
        LagWait: begin
          count_q <= count_q + 4'd1;
          if (count_q == 4'(LagWaitWords - 1)) begin
            state_q <= LagCapture;
            count_q <= '0;
          end
        end
        LagCapture: begin
          rx_q    <= {rx_word_i, rx_q[127:16]};
          tx_q    <= {tx_word_i, tx_q[111:16]};
          count_q <= count_q + 4'd1;
          if (count_q == 4'(LagCaptureWords - 1)) begin
            state_q   <= LagScan;
            shifted_q <= {tx_word_i[14:0], tx_q};
            scan_q    <= '0;
          end
        end
        LagScan: begin
          shifted_q <= {shifted_q[125:0], shifted_q[126]};
          scan_q    <= scan_q + 7'd1;
          if (scan_q == 7'(PrbsPeriod - 1)) begin
            state_q <= LagLast;
          end
        end
        LagLast: begin
          state_q <= LagDone;
        end
        default: begin
        end
      endcase
    end
  end

  // Keep the lag with the most agreements
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      agree_q       <= '0;
      agree_lag_q   <= '0;
      agree_valid_q <= 1'b0;
      best_q        <= '0;
      best_lag_q    <= '0;
    end else if (start_i) begin
      agree_valid_q <= 1'b0;
      best_q        <= '0;
      best_lag_q    <= '0;
    end else begin
      agree_q       <= agree;
      agree_lag_q   <= scan_q;
      agree_valid_q <= state_q == LagScan;
      if (agree_valid_q && agree_q > best_q) begin
        best_q     <= agree_q;
        best_lag_q <= agree_lag_q;
      end
    end
  end

  assign done_o = state_q == LagDone;
  assign lag_o  = best_lag_q;

endmodule
