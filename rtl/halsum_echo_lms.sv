// Echo weight search, sign-sign LMS

module halsum_echo_lms
  import halsum_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        start_i,
  input  logic [15:0] rx_word_i,
  input  logic [17:0] sent_i,
  output logic        done_o,
  output logic        range_o,
  output logic [5:0]  weight_o
);

  typedef enum logic [1:0] {
    LmsIdle,
    LmsRun,
    LmsDone
  } lms_state_e;

  lms_state_e   state_q;
  logic [2:0]   phase_q;
  logic [5:0]   updates_q;
  logic [5:0]   weight_q;
  logic [5:0]   agree_q;
  logic [5:0]   disagree_q;
  logic [47:0]  recent_q;
  logic [47:0]  every_recent_q;
  logic [8:0]   every_total_q;
  logic [5:0]   every_agree_q;
  logic [2:0]   rail_q;
  logic         range_q;
  logic         review_q;

  logic [15:0]  steady;
  logic [15:0]  match;
  logic [5:0]   agree_next;
  logic [5:0]   disagree_next;
  logic [5:0]   every_agree_next;
  logic         counting;
  logic         last_word;
  logic [5:0]   step;
  logic [6:0]   raised;
  logic [5:0]   weight_next;
  logic         railed;
  logic [5:0]   recent_min;
  logic [5:0]   recent_max;
  logic [8:0]   recent_sum;
  logic [5:0]   spread_q;
  logic [5:0]   frozen_q;
  logic         review_late_q;
  logic         settled;

  assign counting  = phase_q >= 3'(DecisionSkip);
  assign last_word = phase_q == 3'(EchoUpdateWords - 1);

  // Count decisions on bits equal to both sent neighbours
  // At a transition the strobe may sample the local echo in its crossing, so those bits
  // are left out.
  always_comb begin
    for (int i = 0; i < 16; i++) begin
      steady[i] = sent_i[i] == sent_i[i+1] && sent_i[i+1] == sent_i[i+2];
      match[i]  = rx_word_i[i] == sent_i[i+1];
    end
  end

  assign agree_next    = agree_q + (counting ? 6'(popcount16(steady & match)) : 6'd0);
  assign disagree_next = disagree_q + (counting ? 6'(popcount16(steady & ~match)) : 6'd0);

  // Count agreements on every bit apart
  // The tail of the previous bits' echo adds to every steady bit alike, so the steady
  // decisions can centre the final dither half a code or more from the code that is best on
  // every bit. These counts only pick one of the two dither codes, so that bits sampled in
  // a local transition still cannot move the search. Every update counts the same number of
  // decisions, so the last eight updates lean up when more than half of theirs agree.
  localparam logic [8:0] EveryHalf = 9'(8 * 16 * (EchoUpdateWords - DecisionSkip) / 2);

  assign every_agree_next = every_agree_q + (counting ? 6'(popcount16(match)) : 6'd0);

  // Update by 4, then 2, then 1
  // Decisions that mostly agree with the sent bit mean the echo is under-cancelled.
  always_comb begin
    if (updates_q < 6'(EchoCoarseUpdates)) begin
      step = 6'd4;
    end else if (updates_q < 6'(EchoCoarseUpdates + EchoMediumUpdates)) begin
      step = 6'd2;
    end else begin
      step = 6'd1;
    end
    raised = {1'b0, weight_q} + {1'b0, step};
    if (agree_next > disagree_next) begin
      weight_next = raised > 7'(EchoMax) ? EchoMax : raised[5:0];
    end else if (agree_next < disagree_next) begin
      weight_next = weight_q > step ? weight_q - step : 6'd0;
    end else begin
      weight_next = weight_q;
    end
  end

  assign railed = (weight_q == 6'd0 || weight_q == EchoMax) && weight_next == weight_q;

  // Review the last eight codes
  // The spread and the mean are taken as trees and registered in the word clock after an
  // update, and acted on one word clock later, so that they stay out of the update path.
  always_comb begin
    logic [23:0] low4;
    logic [23:0] high4;
    logic [27:0] sum4;
    logic [11:0] low2;
    logic [11:0] high2;
    logic [15:0] sum2;
    for (int i = 0; i < 4; i++) begin
      logic [5:0] a;
      logic [5:0] b;
      a = recent_q[12*i +: 6];
      b = recent_q[12*i+6 +: 6];
      low4[6*i +: 6]  = a < b ? a : b;
      high4[6*i +: 6] = a < b ? b : a;
      sum4[7*i +: 7]  = {1'b0, a} + {1'b0, b};
    end
    for (int i = 0; i < 2; i++) begin
      low2[6*i +: 6]  = low4[12*i +: 6] < low4[12*i+6 +: 6] ? low4[12*i +: 6] : low4[12*i+6 +: 6];
      high2[6*i +: 6] = high4[12*i +: 6] > high4[12*i+6 +: 6] ? high4[12*i +: 6] :
                                                                high4[12*i+6 +: 6];
      sum2[8*i +: 8]  = {1'b0, sum4[14*i +: 7]} + {1'b0, sum4[14*i+7 +: 7]};
    end
    recent_min = low2[5:0] < low2[11:6] ? low2[5:0] : low2[11:6];
    recent_max = high2[5:0] > high2[11:6] ? high2[5:0] : high2[11:6];
    recent_sum = {1'b0, sum2[7:0]} + {1'b0, sum2[15:8]};
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      spread_q <= '0;
      frozen_q <= EchoNominal;
    end else begin
      spread_q <= recent_max - recent_min;
      // Round a fractional mean towards every bit's lean
      if (recent_sum[2:0] == 3'd0 || every_total_q == EveryHalf) begin
        frozen_q <= 6'((recent_sum + 9'd4) >> 3);
      end else if (every_total_q < EveryHalf) begin
        frozen_q <= 6'(recent_sum >> 3);
      end else begin
        frozen_q <= 6'((recent_sum >> 3) + 9'd1);
      end
    end
  end

  assign settled = updates_q >= 6'(EchoCoarseUpdates + EchoMediumUpdates + EchoFineUpdates) &&
                   spread_q <= 6'(EchoSettledSpan);

  // Update once per eight word clocks
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q          <= LmsIdle;
      phase_q          <= '0;
      updates_q        <= '0;
      weight_q         <= EchoNominal;
      agree_q          <= '0;
      disagree_q       <= '0;
      every_agree_q    <= '0;
      recent_q         <= '0;
      every_recent_q   <= '0;
      every_total_q    <= '0;
      rail_q           <= '0;
      range_q          <= 1'b0;
      review_q         <= 1'b0;
      review_late_q    <= 1'b0;
    end else if (start_i) begin
      state_q          <= LmsRun;
      phase_q          <= '0;
      updates_q        <= '0;
      weight_q         <= EchoNominal;
      agree_q          <= '0;
      disagree_q       <= '0;
      every_agree_q    <= '0;
      recent_q         <= '0;
      every_recent_q   <= '0;
      every_total_q    <= '0;
      rail_q           <= '0;
      range_q          <= 1'b0;
      review_q         <= 1'b0;
      review_late_q    <= 1'b0;
    end else if (state_q == LmsRun) begin
      phase_q          <= phase_q + 3'd1;
      review_q         <= last_word;
      review_late_q    <= review_q;
      if (review_late_q && settled) begin
        state_q  <= LmsDone;
        weight_q <= frozen_q;
      end else if (!last_word) begin
        agree_q          <= agree_next;
        disagree_q       <= disagree_next;
        every_agree_q    <= every_agree_next;
      end else begin
        agree_q          <= '0;
        disagree_q       <= '0;
        every_agree_q    <= '0;
        weight_q         <= weight_next;
        recent_q         <= {weight_next, recent_q[47:6]};
        every_recent_q   <= {every_agree_next, every_recent_q[47:6]};
        every_total_q    <= every_total_q + 9'(every_agree_next) - 9'(every_recent_q[5:0]);
        if (updates_q != 6'd63) begin
          updates_q <= updates_q + 6'd1;
        end
        rail_q <= railed ? rail_q + 3'd1 : 3'd0;
        if (railed && rail_q == 3'(EchoRailUpdates - 1)) begin
          state_q <= LmsDone;
          range_q <= 1'b1;
        end
      end
    end
  end

  assign done_o   = state_q == LmsDone;
  assign range_o  = range_q;
  assign weight_o = weight_q;

endmodule
