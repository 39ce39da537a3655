// Phase, chop, reset and test-mode sequencer of the Julion front end.

`timescale 1ns / 1ps

module julion_sequencer #(
    parameter int HALF = 64  // clock cycles in one half period
) (
    input  logic clk,
    input  logic rst_n,
    input  logic test,

    output logic byp,      // loop closed on chip
    output logic cha_e1,   // N to E1
    output logic cha_e2,   // BN to E2
    output logic chb_e1,   // BN to E1
    output logic chb_e2,   // N to E2
    output logic k1,       // BP to VDD
    output logic k2,       // E1 to VSS
    output logic k3,       // BN to VSS
    output logic k4,       // E2 to VSS
    output logic ia_rst,

    output logic p_sns,
    output logic p_ref,
    output logic p_refx,
    output logic p_tref,
    output logic p_trefx,
    output logic p_tsns,
    output logic n_sns,
    output logic n_ref,
    output logic n_refx,
    output logic n_tref,
    output logic n_trefx,
    output logic n_tsns,
    output logic short_in,  // IA inputs joined

    output logic tst,       // on-chip pair connected
    output logic strobe,
    output logic chop,
    output logic [1:0] phase
);

  localparam int CW = $clog2(HALF);
  localparam int MUTE_HALVES = 12;  // one whole measurement

  // DEAD-TIME EVENTS
  localparam int C_CHOP_OPEN = 1;
  localparam int C_K3_ON = 2;
  localparam int C_MUX = 2;  // IA mux takes the new pair
  localparam int C_K1_ON = 3;
  localparam int C_K4_ON = 8;
  localparam int C_K2_ON = 9;
  localparam int C_K2_OFF = 10;
  localparam int C_K4_OFF = 11;
  localparam int C_CHOP_CLOSE = 12;
  localparam int C_DRIVE = 13;
  localparam int C_STROBE = HALF - 2;

  logic [CW-1:0] cycle, cycle_n;
  logic dir, dir_n;        // direction of the drive that this half starts: 1 is CHOP high
  logic [1:0] ph, ph_n;
  logic rep, rep_n;        // second chop period of the phase
  logic tmode, tmode_n;
  logic entering, entering_n;
  logic leaving, leaving_n;
  logic [3:0] mute, mute_n;
  logic fresh, fresh_n;    // no mode change since reset
  logic test_meta, test_sync;

  // TEST SYNCHRONISER
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
    end else begin
      test_meta <= test;
      test_sync <= test_meta;
    end
  end

  // NEXT STATE
  always_comb begin
    cycle_n = cycle + 1'b1;
    dir_n = dir;
    ph_n = ph;
    rep_n = rep;
    tmode_n = tmode;
    entering_n = entering;
    leaving_n = leaving;
    mute_n = mute;
    fresh_n = fresh;

    if (cycle == CW'(HALF - 1)) begin
      cycle_n = '0;
      dir_n = !dir;
      entering_n = 1'b0;
      leaving_n = 1'b0;
      if (mute != 0) mute_n = mute - 1'b1;

      // The mode and the phase change only before a CHOP-high half.
      // The first entry after reset needs no mute, since no measurement ran.
      if (!dir) begin
        fresh_n = 1'b0;
        if (test_sync != tmode) begin
          tmode_n = test_sync;
          entering_n = test_sync;
          leaving_n = !test_sync;
          ph_n = 2'd0;
          rep_n = 1'b0;
          mute_n = fresh ? 4'd0 : 4'(MUTE_HALVES);
        end else if (rep) begin
          rep_n = 1'b0;
          ph_n = (ph == 2'd2) ? 2'd0 : ph + 1'b1;
        end else begin
          rep_n = 1'b1;
        end
      end
    end
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      // Release starts at cycle 10 of the dead time before a CHOP-high half.
      cycle <= CW'(C_K2_OFF - 1);
      dir <= 1'b1;
      ph <= 2'd0;
      rep <= 1'b0;
      tmode <= 1'b0;
      entering <= 1'b0;
      leaving <= 1'b0;
      mute <= '0;
      fresh <= 1'b1;
    end else begin
      cycle <= cycle_n;
      dir <= dir_n;
      ph <= ph_n;
      rep <= rep_n;
      tmode <= tmode_n;
      entering <= entering_n;
      leaving <= leaving_n;
      mute <= mute_n;
      fresh <= fresh_n;
    end
  end

  // OUTPUT DECODE
  // Decoded from the next state and registered, so every output changes on the
  // clock edge that starts its cycle and never glitches.
  logic drive, dead_k1, dead_k3, pos_on;
  logic [5:0] pair;  // sns ref refx tref trefx tsns

  always_comb begin
    drive = cycle_n >= CW'(C_DRIVE);
    dead_k3 = cycle_n >= CW'(C_K3_ON) && cycle_n < CW'(C_K4_OFF);
    dead_k1 = cycle_n >= CW'(C_K1_ON) && cycle_n < CW'(C_K2_OFF);

    case (ph_n)
      2'd1: pair = tmode_n ? (dir_n ? 6'b000100 : 6'b000010) : (dir_n ? 6'b010000 : 6'b001000);
      default: pair = tmode_n ? 6'b000001 : 6'b100000;
    endcase
    pos_on = drive && ph_n != 2'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      byp <= 1'b1;
      {cha_e1, cha_e2, chb_e1, chb_e2} <= 4'b0000;
      {k1, k2, k3, k4} <= 4'b1111;
      ia_rst <= 1'b1;
      {p_sns, p_ref, p_refx, p_tref, p_trefx, p_tsns} <= 6'b000000;
      {n_sns, n_ref, n_refx, n_tref, n_trefx, n_tsns} <= 6'b100000;
      short_in <= 1'b1;
      tst <= 1'b0;
      strobe <= 1'b0;
      chop <= 1'b0;
      phase <= 2'd0;
    end else begin
      byp <= !drive;

      // The E2 side opens at cycle 0 while BYP closes, and the E1 side a cycle
      // later, so the charge on BP and BN returns through the sensor.
      cha_e1 <= (cycle_n >= CW'(C_CHOP_CLOSE) && dir_n) || (cycle_n < CW'(C_CHOP_OPEN) && !dir_n);
      chb_e1 <= (cycle_n >= CW'(C_CHOP_CLOSE) && !dir_n) || (cycle_n < CW'(C_CHOP_OPEN) && dir_n);
      cha_e2 <= cycle_n >= CW'(C_CHOP_CLOSE) && dir_n;
      chb_e2 <= cycle_n >= CW'(C_CHOP_CLOSE) && !dir_n;

      // In test mode K1 and K3 stay closed and the electrode clamps stay open.
      if (tmode_n) begin
        k3 <= !(entering_n && cycle_n < CW'(C_K3_ON));
        k1 <= !(entering_n && cycle_n < CW'(C_K1_ON));
        k4 <= 1'b0;
        k2 <= 1'b0;
      end else begin
        k3 <= dead_k3 || (leaving_n && cycle_n < CW'(C_K4_OFF));
        k1 <= dead_k1 || (leaving_n && cycle_n < CW'(C_K2_OFF));
        k4 <= cycle_n >= CW'(C_K4_ON) && cycle_n < CW'(C_K4_OFF);
        k2 <= cycle_n >= CW'(C_K2_ON) && cycle_n < CW'(C_K2_OFF);
      end

      // One reset per chop period, before the CHOP-high half.
      ia_rst <= dir_n && dead_k3;

      // The negative side keeps the last pair until both chopper sides are
      // open, so its input capacitance does not move charge through the sensor.
      if (cycle_n >= CW'(C_MUX)) {n_sns, n_ref, n_refx, n_tref, n_trefx, n_tsns} <= pair;
      {p_sns, p_ref, p_refx, p_tref, p_trefx, p_tsns} <= pos_on ? pair : 6'b000000;
      short_in <= !pos_on;

      tst <= tmode_n;
      strobe <= cycle_n == CW'(C_STROBE) && mute_n == 0;
      chop <= (cycle_n >= CW'(C_CHOP_CLOSE)) ? dir_n : !dir_n;
      phase <= ph_n;
    end
  end

endmodule
