// Halsum logic constants

package halsum_pkg;

  // Codes
  localparam logic [5:0] EchoNominal = 6'd47;
  localparam logic [5:0] EchoMax = 6'd63;

  // Known word of the alignment step. Its 16 rotations differ from each other in at least
  // 8 bits, so one bit error cannot make a wrong rotation match.
  localparam logic [15:0] KnownWord = 16'hE516;

  // PRBS7 (x^7 + x^6 + 1)
  localparam int unsigned PrbsPeriod = 127;
  localparam logic [6:0] PrbsSeed = 7'h7F;

  // Decision pipeline
  // Words read from the FIFO this many word clocks after a code register changes carry only
  // decisions made after the change. Codes reach the pins without a further register, and a
  // decision reaches the FIFO output at most 4.5 word clocks after it is made (demux, 4:16
  // gather, two synchroniser flops and the read register, at the worst ck4 phase). The sixth
  // word clock covers the other synchroniser latency and the settling of the DACs.
  localparam int unsigned DecisionSkip = 6;

  // Bias wait
  localparam int unsigned BiasWords = 64;

  // Loopback lag
  localparam int unsigned LagWaitWords = 8;
  localparam int unsigned LagCaptureWords = 8;

  // Offset search
  localparam int unsigned OffsetTrialWords = 12;
  localparam int unsigned OffsetDecisions = 16;

  // Echo search
  localparam int unsigned EchoUpdateWords = 8;
  localparam int unsigned EchoCoarseUpdates = 6;
  localparam int unsigned EchoMediumUpdates = 4;
  localparam int unsigned EchoFineUpdates = 8;
  localparam int unsigned EchoSettledSpan = 2;
  localparam int unsigned EchoRailUpdates = 4;

  // Word alignment
  localparam int unsigned AlignMatches = 4;

  // Time-outs in word clocks, 1,152 in all
  localparam int unsigned BiasTimeout = 64;
  localparam int unsigned LagTimeout = 192;
  localparam int unsigned OffsetTimeout = 160;
  localparam int unsigned EchoTimeout = 512;
  localparam int unsigned AlignTimeout = 64;

  // Sequencer steps, also the status encoding of the step and of the timed-out step
  typedef enum logic [2:0] {
    StFail        = 3'd0,
    StBias        = 3'd1,
    StLag         = 3'd2,
    StOffset      = 3'd3,
    StEcho        = 3'd4,
    StOffsetAgain = 3'd5,
    StAlign       = 3'd6,
    StRun         = 3'd7
  } step_e;

  // Far-end requests
  typedef enum logic [1:0] {
    FarIdle  = 2'd0,
    FarKnown = 2'd1,
    FarPrbs  = 2'd2
  } far_mode_e;

  // Register addresses
  typedef enum logic [3:0] {
    RegControl          = 4'h0,
    RegStatus           = 4'h1,
    RegEchoWeight       = 4'h2,
    RegOffsetEven       = 4'h3,
    RegOffsetOdd        = 4'h4,
    RegLag              = 4'h5,
    RegRotation         = 4'h6,
    RegForceEchoWeight  = 4'h7,
    RegForceOffsetEven  = 4'h8,
    RegForceOffsetOdd   = 4'h9,
    RegForceLag         = 4'hA,
    RegForceRotation    = 4'hB,
    RegErrors           = 4'hC,
    RegCheckedWords     = 4'hD,
    RegCalWords         = 4'hE,
    RegReserved         = 4'hF
  } reg_addr_e;

  // Control register bits
  localparam int unsigned CtrlStart         = 0;
  localparam int unsigned CtrlUserData      = 1;
  localparam int unsigned CtrlForceEcho     = 2;
  localparam int unsigned CtrlForceEven     = 3;
  localparam int unsigned CtrlForceOdd      = 4;
  localparam int unsigned CtrlForceLag      = 5;
  localparam int unsigned CtrlForceRotation = 6;
  localparam int unsigned CtrlClearErrors   = 7;

  // Make the next 16 PRBS7 bits, bit 0 first
  // The state holds the last seven bits, the oldest in bit 0, so bit n of the stream is
  // state bit 0 XOR state bit 1 and the state after a word is word[15:9]. Seed 7'h7F is the
  // state before the first bit, which makes the first word from the seed 16'h3040.
  function automatic logic [15:0] prbs7_word(logic [6:0] state);
    logic [22:0] bits;
    bits = {16'b0, state};
    for (int i = 7; i < 23; i++) begin
      bits[i] = bits[i-7] ^ bits[i-6];
    end
    return bits[22:7];
  endfunction

  localparam logic [15:0] PrbsFirstWord = prbs7_word(PrbsSeed);

  // Count set bits in a tree
  function automatic logic [4:0] popcount16(logic [15:0] word);
    logic [15:0] pairs;
    logic [11:0] quads;
    logic [7:0]  octets;
    for (int i = 0; i < 8; i++) begin
      pairs[2*i +: 2] = {1'b0, word[2*i]} + {1'b0, word[2*i+1]};
    end
    for (int i = 0; i < 4; i++) begin
      quads[3*i +: 3] = {1'b0, pairs[4*i +: 2]} + {1'b0, pairs[4*i+2 +: 2]};
    end
    for (int i = 0; i < 2; i++) begin
      octets[4*i +: 4] = {1'b0, quads[6*i +: 3]} + {1'b0, quads[6*i+3 +: 3]};
    end
    return {1'b0, octets[3:0]} + {1'b0, octets[7:4]};
  endfunction

endpackage
