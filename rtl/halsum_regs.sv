// Register block

module halsum_regs
  import halsum_pkg::*;
#(
  parameter int unsigned Bits = 1
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        we_i,
  input  logic [4:0]  addr_i,
  input  logic [15:0] wdata_i,
  output logic [15:0] rdata_o,

  // control
  output logic        start_o,
  output logic        clear_errors_o,
  output logic        user_data_o,
  output logic        force_echo_o,
  output logic        force_even_o,
  output logic        force_odd_o,
  output logic        force_lag_o,
  output logic        force_rotation_o,
  output logic        force_deskew_o,
  output logic [5:0]  force_echo_value_o,
  output logic [5:0]  force_even_value_o,
  output logic [5:0]  force_odd_value_o,
  output logic [6:0]  force_lag_value_o,
  output logic [3:0]  force_rotation_value_o,
  output logic [5:0]  force_deskew_value_o,
  output logic [2:0]  bit_select_o,

  // status
  input  logic        done_i,
  input  logic        cal_fail_i,
  input  logic        echo_range_i,
  input  logic        offset_range_i,
  input  logic        skew_range_i,
  input  logic        stall_i,
  input  step_e       fail_step_i,
  input  step_e       step_i,
  input  logic        checking_i,
  input  logic        reading_i,
  input  logic [5:0]  echo_i,
  input  logic [5:0]  even_i,
  input  logic [5:0]  odd_i,
  input  logic [6:0]  lag_i,
  input  logic [3:0]  rotation_i,
  input  logic [5:0]  deskew_i,
  input  logic [63:0] deskew_map_i,
  input  logic [15:0] errors_i,
  input  logic [15:0] checked_i,
  input  logic [15:0] cal_words_i,
  input  logic [15:0] training_words_i,
  input  logic [15:0] byte_status_i,
  input  logic [15:0] word_delay_i
);

  logic       start_q;
  logic       clear_q;
  logic [6:0] control_q;
  logic [5:0] echo_q;
  logic [5:0] even_q;
  logic [5:0] odd_q;
  logic [6:0] lag_q;
  logic [3:0] rotation_q;
  logic [5:0] deskew_q;
  logic       write_control;
  logic [15:0] status;
  logic [15:0] bit_select;
  logic [15:0] byte_status;
  logic [15:0] word_delay;

  assign write_control = we_i && addr_i == RegControl;

  // Take writes
  // Start and clear read back as zero and act for one word clock.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q    <= 1'b0;
      clear_q    <= 1'b0;
      control_q  <= '0;
      echo_q     <= '0;
      even_q     <= '0;
      odd_q      <= '0;
      lag_q      <= '0;
      rotation_q <= '0;
      deskew_q   <= '0;
    end else begin
      start_q <= write_control && wdata_i[CtrlStart];
      clear_q <= write_control && wdata_i[CtrlClearErrors];
      if (write_control) begin
        control_q <= {wdata_i[CtrlForceDeskew], wdata_i[CtrlForceRotation:CtrlUserData]};
      end
      if (we_i) begin
        unique case (addr_i)
          RegForceEchoWeight: echo_q     <= wdata_i[5:0];
          RegForceOffsetEven: even_q     <= wdata_i[5:0];
          RegForceOffsetOdd:  odd_q      <= wdata_i[5:0];
          RegForceLag:        lag_q      <= wdata_i[6:0];
          RegForceRotation:   rotation_q <= wdata_i[3:0];
          RegForceDeskew:     deskew_q   <= wdata_i[5:0];
          default: begin
          end
        endcase
      end
    end
  end

  assign start_o                = start_q;
  assign clear_errors_o         = clear_q;
  assign user_data_o            = control_q[CtrlUserData - 1];
  assign force_echo_o           = control_q[CtrlForceEcho - 1];
  assign force_even_o           = control_q[CtrlForceEven - 1];
  assign force_odd_o            = control_q[CtrlForceOdd - 1];
  assign force_lag_o            = control_q[CtrlForceLag - 1];
  assign force_rotation_o       = control_q[CtrlForceRotation - 1];
  assign force_deskew_o         = control_q[6];
  assign force_echo_value_o     = echo_q;
  assign force_even_value_o     = even_q;
  assign force_odd_value_o      = odd_q;
  assign force_lag_value_o      = lag_q;
  assign force_rotation_value_o = rotation_q;
  assign force_deskew_value_o   = deskew_q;

  // Select a bit of a byte
  // The code and error registers show the bit that BIT_SELECT names, and a force acts on every
  // bit. A slice has no byte registers, and they read as zero.
  if (Bits > 1) begin : g_byte
    logic [2:0] bit_select_q;

    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        bit_select_q <= '0;
      end else if (we_i && addr_i == RegBitSelect) begin
        bit_select_q <= wdata_i[2:0];
      end
    end

    assign bit_select_o = bit_select_q;
    assign bit_select   = {13'b0, bit_select_q};
    assign byte_status  = byte_status_i;
    assign word_delay   = word_delay_i;
  end else begin : g_slice
    logic unused_byte;

    assign unused_byte  = ^{byte_status_i, word_delay_i};
    assign bit_select_o = '0;
    assign bit_select   = '0;
    assign byte_status  = '0;
    assign word_delay   = '0;
  end

  // Gather the status
  always_comb begin
    status                       = '0;
    status[StatDone]             = done_i;
    status[StatCalFail]          = cal_fail_i;
    status[StatEchoRange]        = echo_range_i;
    status[StatOffsetRange]      = offset_range_i;
    status[StatSkewRange]        = skew_range_i;
    status[StatStall]            = stall_i;
    status[StatChecking]         = checking_i;
    status[StatReading]          = reading_i;
    status[StatStepLsb +: 4]     = step_i;
    status[StatFailStepLsb +: 4] = fail_step_i;
  end

  // Read back
  always_comb begin
    unique case (addr_i)
      RegControl:         rdata_o = {7'b0, control_q[6], 1'b0, control_q[5:0], 1'b0};
      RegStatus:          rdata_o = status;
      RegEchoWeight:      rdata_o = {10'b0, echo_i};
      RegOffsetEven:      rdata_o = {10'b0, even_i};
      RegOffsetOdd:       rdata_o = {10'b0, odd_i};
      RegLag:             rdata_o = {9'b0, lag_i};
      RegRotation:        rdata_o = {12'b0, rotation_i};
      RegForceEchoWeight: rdata_o = {10'b0, echo_q};
      RegForceOffsetEven: rdata_o = {10'b0, even_q};
      RegForceOffsetOdd:  rdata_o = {10'b0, odd_q};
      RegForceLag:        rdata_o = {9'b0, lag_q};
      RegForceRotation:   rdata_o = {12'b0, rotation_q};
      RegErrors:          rdata_o = errors_i;
      RegCheckedWords:    rdata_o = checked_i;
      RegCalWords:        rdata_o = cal_words_i;
      RegTrainingWords:   rdata_o = training_words_i;
      RegDeskew:          rdata_o = {10'b0, deskew_i};
      RegForceDeskew:     rdata_o = {10'b0, deskew_q};
      RegDeskewMap0:      rdata_o = deskew_map_i[15:0];
      RegDeskewMap1:      rdata_o = deskew_map_i[31:16];
      RegDeskewMap2:      rdata_o = deskew_map_i[47:32];
      RegDeskewMap3:      rdata_o = deskew_map_i[63:48];
      RegBitSelect:       rdata_o = bit_select;
      RegByteStatus:      rdata_o = byte_status;
      RegWordDelay:       rdata_o = word_delay;
      default:            rdata_o = '0;
    endcase
  end

endmodule
