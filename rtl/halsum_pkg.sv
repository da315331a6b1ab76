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

  // Read word flow
  // The synchronised write pointer advances once a word clock. Training stops when it has
  // not moved for this many word clocks in a row.
  localparam int unsigned StallWords = 2;

  // Read centring
  // The tag is the deskew code delayed so that, after the discarded words, every counted word
  // was decided under it. Tag delay and discarded words add up to DecisionSkip word clocks
  // from a code change to the first counted word, and a code is held long enough for one
  // PRBS7 period of counted words. The counted words then carry decisions made 3 to 5 word
  // clocks before the edge that takes them, which covers the FIFO's read distance of 2 to 3
  // word clocks at any ck4 phase.
  localparam int unsigned DeskewCodes = 64;
  localparam int unsigned CentreCodeWords = 10;
  localparam int unsigned CentreDiscardWords = 2;
  localparam int unsigned CentreTagDelay = DecisionSkip - CentreDiscardWords;
  localparam int unsigned CentreMinRun = 4;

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

  // Byte alignment
  localparam int unsigned ByteDelayWords = 2;

  // Time-outs in word clocks, 1,996 in all
  localparam int unsigned BiasTimeout = 128;
  localparam int unsigned IdleOffsetTimeout = 80;
  localparam int unsigned CentreTimeout = 700;
  localparam int unsigned LagTimeout = 192;
  localparam int unsigned OffsetTimeout = 160;
  localparam int unsigned EchoTimeout = 512;
  localparam int unsigned AlignTimeout = 64;
  localparam int unsigned ByteAlignTimeout = 32;

  // Sequencer steps, also the status encoding of the step and of the failed step
  typedef enum logic [3:0] {
    StFail        = 4'd0,
    StBias        = 4'd1,
    StIdleOffset  = 4'd2,
    StCentre      = 4'd3,
    StLag         = 4'd4,
    StOffset      = 4'd5,
    StEcho        = 4'd6,
    StOffsetAgain = 4'd7,
    StAlign       = 4'd8,
    StRun         = 4'd9,
    StByteAlign   = 4'd10
  } step_e;

  // Far-end requests
  typedef enum logic [1:0] {
    FarIdle  = 2'd0,
    FarKnown = 2'd1,
    FarPrbs  = 2'd2,
    FarMark  = 2'd3
  } far_mode_e;

  // Register addresses
  typedef enum logic [4:0] {
    RegControl          = 5'h00,
    RegStatus           = 5'h01,
    RegEchoWeight       = 5'h02,
    RegOffsetEven       = 5'h03,
    RegOffsetOdd        = 5'h04,
    RegLag              = 5'h05,
    RegRotation         = 5'h06,
    RegForceEchoWeight  = 5'h07,
    RegForceOffsetEven  = 5'h08,
    RegForceOffsetOdd   = 5'h09,
    RegForceLag         = 5'h0A,
    RegForceRotation    = 5'h0B,
    RegErrors           = 5'h0C,
    RegCheckedWords     = 5'h0D,
    RegCalWords         = 5'h0E,
    RegTrainingWords    = 5'h0F,
    RegDeskew           = 5'h10,
    RegForceDeskew      = 5'h11,
    RegDeskewMap0       = 5'h12,
    RegDeskewMap1       = 5'h13,
    RegDeskewMap2       = 5'h14,
    RegDeskewMap3       = 5'h15,
    RegBitSelect        = 5'h16,
    RegByteStatus       = 5'h17,
    RegWordDelay        = 5'h18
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
  localparam int unsigned CtrlForceDeskew   = 8;

  // Status register bits and fields
  localparam int unsigned StatDone        = 0;
  localparam int unsigned StatCalFail     = 1;
  localparam int unsigned StatEchoRange   = 2;
  localparam int unsigned StatOffsetRange = 3;
  localparam int unsigned StatSkewRange   = 4;
  localparam int unsigned StatStall       = 5;
  localparam int unsigned StatChecking    = 6;
  localparam int unsigned StatReading     = 7;
  localparam int unsigned StatStepLsb     = 8;
  localparam int unsigned StatFailStepLsb = 12;

  // Byte status register
  localparam int unsigned ByteStatWordRange = 8;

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

  // Seed of a transmit stream that runs the given number of words ahead of the first
  // Each bit of a byte sends its own phase of PRBS7, so that a neighbour's crosstalk never
  // looks like the bit's own echo to the echo search.
  function automatic logic [6:0] prbs7_seed(int unsigned words);
    logic [6:0] state;
    state = PrbsSeed;
    for (int unsigned i = 0; i < 16 * words; i++) begin
      state = {state[0] ^ state[1], state[6:1]};
    end
    return state;
  endfunction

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
