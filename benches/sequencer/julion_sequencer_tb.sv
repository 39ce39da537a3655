`timescale 1ns / 1ps

module julion_sequencer_tb;

  localparam real PERIOD = 1.0e9 / 32768.0;  // ns
  localparam int HALF = 64;
  localparam int DEAD_END = 12;              // last cycle of the dead time
  localparam int MUTE_HALVES = 12;
  localparam int SYNC_STAGES = 2;            // TEST synchroniser depth
  localparam int CYCLE_LIMIT = 1_000_000;

  // IA pairs, in the order sns ref refx tref trefx tsns
  localparam logic [5:0] SNS = 6'b100000;
  localparam logic [5:0] REF = 6'b010000;
  localparam logic [5:0] REFX = 6'b001000;
  localparam logic [5:0] TREF = 6'b000100;
  localparam logic [5:0] TREFX = 6'b000010;
  localparam logic [5:0] TSNS = 6'b000001;
  localparam logic [5:0] TEST_PAIRS = TREF | TREFX | TSNS;

  // Formats the detail only when the check fails
  `define EXPECT(id, condition, detail) \
    begin applied[id] = 1'b1; if (!(condition)) note(id, detail); end

  // CHECKS
  localparam int LOOP_PATH = 0;
  localparam int BYP_TIMING = 1;
  localparam int CHOPPER_TIMING = 2;
  localparam int CHOPPER_OVERLAP = 3;
  localparam int K3_BEFORE_K1 = 4;
  localparam int K4_BEFORE_K2 = 5;
  localparam int CLAMP_TIMING = 6;
  localparam int RELEASE_ORDER = 7;
  localparam int MUX_AFTER_CHOPPER = 8;
  localparam int MUX_TIMING = 9;
  localparam int IA_RESET_HALF = 10;
  localparam int IA_RESET_TIMING = 11;
  localparam int CHOP_TIMING = 12;
  localparam int PHASE_ORDER = 13;
  localparam int PHASE_DEAD_TIME = 14;
  localparam int STROBE_TIMING = 15;
  localparam int STROBE_MUTE = 16;
  localparam int TEST_DEAD_TIME = 17;
  localparam int TEST_ENTRY = 18;
  localparam int TEST_RESTART = 19;
  localparam int TEST_SWITCHES = 20;
  localparam int MODEL_PORTS = 21;
  localparam int RESET_STATE = 22;
  localparam int CHECKS = 23;

  string check_name[CHECKS] = '{
      "loop_path", "byp_timing", "chopper_timing", "chopper_overlap",
      "k3_before_k1", "k4_before_k2", "clamp_timing", "release_order",
      "mux_after_chopper", "mux_timing", "ia_reset_half", "ia_reset_timing",
      "chop_timing", "phase_order", "phase_dead_time", "strobe_timing",
      "strobe_mute", "test_dead_time", "test_entry", "test_restart",
      "test_switches", "model_ports", "reset_state"};

  // DUT
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  real outp, outn;
  logic strobe, chop;
  logic [1:0] phase;

  julion_fe_model dut (
      .clk(clk), .rst_n(rst_n), .test(test),
      .outp(outp), .outn(outn),
      .strobe(strobe), .chop(chop), .phase(phase));

  always #(PERIOD / 2.0) clk = !clk;

  // RESULTS
  int failures = 0;
  int made[CHECKS];
  int failed[CHECKS];
  bit applied[CHECKS];
  bit noted[CHECKS];
  string noted_where[CHECKS];
  real noted_time[CHECKS];
  string noted_detail[CHECKS];

  // REFERENCE SEQUENCE
  bit running = 1'b0;
  int cyc;                     // cycle of the half, 0 at BYP closing
  int half = 0;                // halves and reset periods since time 0
  int halves_checked = 0;
  int cycles_checked = 0;
  int reset_cycles_checked = 0;
  int cycles_run = 0;
  bit high;                    // this half drives with CHOP high
  bit mode, prev_mode;
  bit entering, leaving, changed;
  bit first_decision;          // no CHOP-high boundary since release
  int periods;                 // chop periods since the sequence restarted
  int expected_phase, prev_phase;
  logic [5:0] pair, prev_pair;
  int mute_left;
  bit [SYNC_STAGES:0] test_history;
  int entries = 0, exits = 0;
  int unmuted_entries = 0;
  int phase_changes, tst_changes;

  // OBSERVED OUTPUTS
  logic byp, cha_e1, cha_e2, chb_e1, chb_e2, k1, k2, k3, k4, ia_rst, short_in, tst;
  logic seq_strobe, seq_chop;
  logic [1:0] seq_phase;
  logic [5:0] n_pair, p_pair;
  logic last_byp, last_cha_e1, last_cha_e2, last_chb_e1, last_chb_e2;
  logic last_k1, last_k2, last_k3, last_k4, last_ia_rst, last_tst;
  logic [1:0] last_phase;
  logic [5:0] last_n_pair;

  function automatic logic [5:0] pair_of(input bit test_mode, input int phase_number,
                                         input bit chop_high);
    if (phase_number == 1)
      return test_mode ? (chop_high ? TREF : TREFX) : (chop_high ? REF : REFX);
    return test_mode ? TSNS : SNS;
  endfunction

  function automatic bit is_on(input logic value);
    return value === 1'b1;
  endfunction

  task automatic note(input int id, input string detail);
    if (!noted[id]) begin
      noted[id] = 1'b1;
      if (running) noted_where[id] = $sformatf("cycle %0d", cyc);
      else noted_where[id] = "reset";
      noted_time[id] = $realtime;
      noted_detail[id] = detail;
    end
  endtask

  task automatic expect_bit(input int id, input string name, input logic observed,
                            input logic expected);
    applied[id] = 1'b1;
    if (observed !== expected)
      note(id, $sformatf("%s is %b, expected %b", name, observed, expected));
  endtask

  task automatic expect_bits(input int id, input string name, input logic [5:0] observed,
                             input logic [5:0] expected);
    applied[id] = 1'b1;
    if (observed !== expected)
      note(id, $sformatf("%s is %b, expected %b", name, observed, expected));
  endtask

  // One result line for each check that failed in the half or reset period
  task automatic close_group;
    if (applied[LOOP_PATH]) halves_checked++;
    for (int id = 0; id < CHECKS; id++) begin
      if (applied[id]) made[id]++;
      if (noted[id]) begin
        failures++;
        failed[id]++;
        $display("FAIL %s half %0d %s at %0.3f us: %s", check_name[id], half,
                 noted_where[id], noted_time[id] / 1000.0, noted_detail[id]);
      end
      applied[id] = 1'b0;
      noted[id] = 1'b0;
    end
  endtask

  task automatic fail_scenario(input string detail);
    failures++;
    $display("FAIL scenario half %0d at %0.3f us: %s", half, $realtime / 1000.0, detail);
  endtask

  // HALF BOUNDARIES
  task automatic start_run;
    close_group();
    half++;
    running = 1'b1;
    cyc = 10;  // release starts at cycle 10 before a CHOP-high half
    high = 1'b1;
    mode = 1'b0;
    prev_mode = 1'b0;
    entering = 1'b0;
    leaving = 1'b0;
    changed = 1'b0;
    first_decision = 1'b1;
    periods = 0;
    expected_phase = 0;
    prev_phase = 0;
    pair = SNS;
    prev_pair = SNS;
    mute_left = 0;
    phase_changes = 0;
    tst_changes = 0;
  endtask

  task automatic start_half;
    close_group();
    half++;
    cyc = 0;
    high = !high;
    prev_mode = mode;
    prev_phase = expected_phase;
    prev_pair = pair;
    changed = 1'b0;
    if (mute_left > 0) mute_left--;

    // Mode and phase move only into a CHOP-high half. The mode takes TEST as
    // sampled SYNC_STAGES edges before this one.
    if (high) begin
      if (test_history[SYNC_STAGES] != mode) begin
        mode = test_history[SYNC_STAGES];
        changed = 1'b1;
        periods = 0;
        mute_left = first_decision ? 0 : MUTE_HALVES;
        if (mode) entries++;
        else exits++;
        if (mode && first_decision) unmuted_entries++;
      end else begin
        periods = (periods + 1) % 6;
      end
      first_decision = 1'b0;
    end

    entering = changed && mode;
    leaving = changed && !mode;
    expected_phase = periods / 2;
    pair = pair_of(mode, expected_phase, high);
    phase_changes = 0;
    tst_changes = 0;
  endtask

  always @(posedge clk) begin
    if (rst_n !== 1'b1) begin
      running = 1'b0;
      test_history = '0;
    end else begin
      test_history = {test_history[SYNC_STAGES-1:0], test};
      if (!running) start_run();
      else if (cyc == HALF - 1) start_half();
      else cyc++;
    end
    cycles_run++;
  end

  // CYCLE CHECKS
  task automatic sample_outputs;
    byp = dut.sequencer.byp;
    cha_e1 = dut.sequencer.cha_e1;
    cha_e2 = dut.sequencer.cha_e2;
    chb_e1 = dut.sequencer.chb_e1;
    chb_e2 = dut.sequencer.chb_e2;
    k1 = dut.sequencer.k1;
    k2 = dut.sequencer.k2;
    k3 = dut.sequencer.k3;
    k4 = dut.sequencer.k4;
    ia_rst = dut.sequencer.ia_rst;
    short_in = dut.sequencer.short_in;
    tst = dut.sequencer.tst;
    seq_strobe = dut.sequencer.strobe;
    seq_chop = dut.sequencer.chop;
    seq_phase = dut.sequencer.phase;
    n_pair = {dut.sequencer.n_sns, dut.sequencer.n_ref, dut.sequencer.n_refx,
              dut.sequencer.n_tref, dut.sequencer.n_trefx, dut.sequencer.n_tsns};
    p_pair = {dut.sequencer.p_sns, dut.sequencer.p_ref, dut.sequencer.p_refx,
              dut.sequencer.p_tref, dut.sequencer.p_trefx, dut.sequencer.p_tsns};
  endtask

  task automatic keep_outputs;
    last_byp = byp;
    last_cha_e1 = cha_e1;
    last_cha_e2 = cha_e2;
    last_chb_e1 = chb_e1;
    last_chb_e2 = chb_e2;
    last_k1 = k1;
    last_k2 = k2;
    last_k3 = k3;
    last_k4 = k4;
    last_ia_rst = ia_rst;
    last_tst = tst;
    last_phase = seq_phase;
    last_n_pair = n_pair;
  endtask

  task automatic check_reset_state;
    expect_bit(RESET_STATE, "byp", byp, 1'b1);
    expect_bit(RESET_STATE, "cha_e1", cha_e1, 1'b0);
    expect_bit(RESET_STATE, "cha_e2", cha_e2, 1'b0);
    expect_bit(RESET_STATE, "chb_e1", chb_e1, 1'b0);
    expect_bit(RESET_STATE, "chb_e2", chb_e2, 1'b0);
    expect_bit(RESET_STATE, "k1", k1, 1'b1);
    expect_bit(RESET_STATE, "k2", k2, 1'b1);
    expect_bit(RESET_STATE, "k3", k3, 1'b1);
    expect_bit(RESET_STATE, "k4", k4, 1'b1);
    expect_bit(RESET_STATE, "ia_rst", ia_rst, 1'b1);
    expect_bit(RESET_STATE, "strobe", seq_strobe, 1'b0);
    reset_cycles_checked++;
  endtask

  task automatic check_cycle;
    int c;
    bit dead, cha_closed, chb_closed, chopper_open, last_chopper_open, muted;
    bit closing, drive_pair;
    logic e_k1, e_k2, e_k3, e_k4;
    logic [5:0] e_p;

    c = cyc;
    dead = c <= DEAD_END;
    cha_closed = is_on(cha_e1) && is_on(cha_e2);
    chb_closed = is_on(chb_e1) && is_on(chb_e2);
    chopper_open = !is_on(cha_e1) && !is_on(cha_e2) && !is_on(chb_e1) && !is_on(chb_e2);
    last_chopper_open = !is_on(last_cha_e1) && !is_on(last_cha_e2) &&
                        !is_on(last_chb_e1) && !is_on(last_chb_e2);
    muted = mute_left > 0;
    cycles_checked++;

    // BYP AND CHOPPER
    `EXPECT(LOOP_PATH, is_on(byp) || cha_closed || chb_closed,
            "BYP and both chopper pairs open");
    expect_bit(BYP_TIMING, "byp", byp, dead);

    // The E2 side opens at cycle 0, the E1 side at 1, the new pair closes at 12.
    expect_bit(CHOPPER_TIMING, "cha_e1", cha_e1, high ? c >= 12 : c < 1);
    expect_bit(CHOPPER_TIMING, "cha_e2", cha_e2, high && c >= 12);
    expect_bit(CHOPPER_TIMING, "chb_e1", chb_e1, high ? c < 1 : c >= 12);
    expect_bit(CHOPPER_TIMING, "chb_e2", chb_e2, !high && c >= 12);
    `EXPECT(CHOPPER_OVERLAP, !((is_on(cha_e1) || is_on(cha_e2)) &&
            (is_on(chb_e1) || is_on(chb_e2))),
            $sformatf("CHA %b%b and CHB %b%b closed together", cha_e1, cha_e2, chb_e1, chb_e2));

    // CLAMPS
    `EXPECT(K3_BEFORE_K1, !is_on(k1) || is_on(k3), "K1 closed while K3 open");
    if (!is_on(last_k1) && is_on(k1))
      `EXPECT(K3_BEFORE_K1, is_on(last_k3), "K1 closed before K3 had closed");
    if (is_on(last_k3) && !is_on(k3))
      `EXPECT(K3_BEFORE_K1, !is_on(last_k1), "K3 opened before K1 had opened");
    `EXPECT(K4_BEFORE_K2, !is_on(k2) || is_on(k4), "K2 closed while K4 open");
    if (!is_on(last_k2) && is_on(k2))
      `EXPECT(K4_BEFORE_K2, is_on(last_k4), "K2 closed before K4 had closed");
    if (is_on(last_k4) && !is_on(k4))
      `EXPECT(K4_BEFORE_K2, !is_on(last_k2), "K4 opened before K2 had opened");

    if (mode) begin
      e_k3 = entering ? c >= 2 : 1'b1;
      e_k1 = entering ? c >= 3 : 1'b1;
      e_k4 = 1'b0;
      e_k2 = 1'b0;
    end else begin
      e_k3 = leaving ? c <= 10 : c >= 2 && c <= 10;
      e_k1 = leaving ? c <= 9 : c >= 3 && c <= 9;
      e_k4 = c >= 8 && c <= 10;
      e_k2 = c == 9;
    end
    expect_bit(CLAMP_TIMING, "k1", k1, e_k1);
    expect_bit(CLAMP_TIMING, "k2", k2, e_k2);
    expect_bit(CLAMP_TIMING, "k3", k3, e_k3);
    expect_bit(CLAMP_TIMING, "k4", k4, e_k4);

    // A pair closes only after the clamps and the IA reset have opened, and BYP
    // opens only after it. K1 and K3 stay closed in test mode.
    closing = (!is_on(last_cha_e1) && is_on(cha_e1)) || (!is_on(last_cha_e2) && is_on(cha_e2)) ||
              (!is_on(last_chb_e1) && is_on(chb_e1)) || (!is_on(last_chb_e2) && is_on(chb_e2));
    if (closing) begin
      `EXPECT(RELEASE_ORDER, !is_on(last_k2) && !is_on(last_k4),
              "chopper closed before K2 and K4 had opened");
      if (!mode)
        `EXPECT(RELEASE_ORDER, !is_on(last_k1) && !is_on(last_k3),
                "chopper closed before K1 and K3 had opened");
      `EXPECT(RELEASE_ORDER, !is_on(last_ia_rst), "chopper closed before the IA reset had opened");
    end
    if (is_on(last_byp) && !is_on(byp))
      `EXPECT(RELEASE_ORDER, (is_on(last_cha_e1) && is_on(last_cha_e2)) ||
              (is_on(last_chb_e1) && is_on(last_chb_e2)),
              "BYP opened before a chopper pair had closed");

    // IA MUX
    if (n_pair !== last_n_pair)
      `EXPECT(MUX_AFTER_CHOPPER, last_chopper_open && chopper_open,
              $sformatf("negative side moved from %b to %b, chopper CHA %b%b CHB %b%b the cycle before",
              last_n_pair, n_pair, last_cha_e1, last_cha_e2, last_chb_e1, last_chb_e2));
    drive_pair = c > DEAD_END && expected_phase != 0;
    e_p = drive_pair ? pair : 6'b0;
    expect_bits(MUX_TIMING, "negative pair", n_pair, c >= 2 ? pair : prev_pair);
    expect_bits(MUX_TIMING, "positive pair", p_pair, e_p);
    expect_bit(MUX_TIMING, "short_in", short_in, !drive_pair);

    // IA RESET
    `EXPECT(IA_RESET_HALF, !is_on(ia_rst) || (high && dead),
            "IA reset closed outside the dead time before a CHOP-high half");
    expect_bit(IA_RESET_TIMING, "ia_rst", ia_rst, high && c >= 2 && c <= 10);

    // CHOP AND PHASE
    expect_bit(CHOP_TIMING, "chop", seq_chop, c >= 12 ? high : !high);
    `EXPECT(PHASE_ORDER, seq_phase === 2'(expected_phase) ||
            (high && dead && seq_phase === 2'(prev_phase)),
            $sformatf("phase is %0d, expected %0d", seq_phase, expected_phase));
    if (seq_phase !== last_phase) begin
      phase_changes++;
      `EXPECT(PHASE_DEAD_TIME, high && dead && phase_changes == 1,
              $sformatf("phase moved from %0d to %0d", last_phase, seq_phase));
    end else begin
      applied[PHASE_DEAD_TIME] = 1'b1;
    end

    // STROBE
    if (muted) begin
      expect_bit(STROBE_MUTE, "strobe", seq_strobe, 1'b0);
    end else begin
      expect_bit(STROBE_TIMING, "strobe", seq_strobe, c == HALF - 2);
    end

    // TEST MODE
    if (tst !== last_tst) begin
      tst_changes++;
      `EXPECT(TEST_DEAD_TIME, high && dead && tst_changes == 1,
              $sformatf("tst moved from %b to %b", last_tst, tst));
    end else begin
      applied[TEST_DEAD_TIME] = 1'b1;
    end
    `EXPECT(TEST_ENTRY, tst === mode || (high && dead && tst === prev_mode),
            $sformatf("tst is %b, expected %b", tst, mode));
    if (changed && c > DEAD_END) begin
      `EXPECT(TEST_RESTART, seq_phase === 2'd0 && seq_chop === 1'b1,
              $sformatf("after a mode change phase is %0d and chop %b", seq_phase, seq_chop));
    end

    if (mode) begin
      `EXPECT(TEST_SWITCHES, !is_on(k2) && !is_on(k4), "K2 or K4 closed in test mode");
      if (!entering || c >= 3)
        `EXPECT(TEST_SWITCHES, is_on(k1) && is_on(k3), "K1 or K3 open in test mode");
      if (!entering || c >= 2)
        `EXPECT(TEST_SWITCHES, (n_pair & ~TEST_PAIRS) == 0 && (p_pair & ~TEST_PAIRS) == 0,
                $sformatf("pairs %b and %b in test mode", p_pair, n_pair));
      if (c > DEAD_END) expect_bit(TEST_SWITCHES, "tst", tst, 1'b1);
    end else begin
      if (!leaving || c >= 2)
        `EXPECT(TEST_SWITCHES, (n_pair & TEST_PAIRS) == 0 && (p_pair & TEST_PAIRS) == 0,
                $sformatf("test pair in %b or %b outside test mode", p_pair, n_pair));
      if (c > DEAD_END) expect_bit(TEST_SWITCHES, "tst", tst, 1'b0);
    end

    // MODEL PINS
    expect_bit(MODEL_PORTS, "model strobe", strobe, seq_strobe);
    expect_bit(MODEL_PORTS, "model chop", chop, seq_chop);
    `EXPECT(MODEL_PORTS, phase === seq_phase, $sformatf("model phase %b, sequencer %b", phase, seq_phase));
  endtask

  always @(negedge clk) begin
    sample_outputs();
    if (rst_n !== 1'b1) begin
      if (running) begin
        close_group();
        half++;
        running = 1'b0;
      end
      check_reset_state();
    end else if (running) begin
      check_cycle();
    end
    keep_outputs();
  end

  // STIMULUS
  bit rise_done[128];
  bit fall_done[128];

  function automatic int position();
    return high ? cyc : HALF + cyc;
  endfunction

  task automatic run_halves(input int count);
    int target;
    target = half + count;
    while (half < target) @(negedge clk);
  endtask

  task automatic wait_position(input int target);
    int spent;
    spent = 0;
    @(negedge clk);
    while (!(running && position() == target) && spent < 2 * HALF) begin
      @(negedge clk);
      spent++;
    end
    if (spent >= 2 * HALF) fail_scenario($sformatf("chop position %0d never came", target));
  endtask

  // Returns the half that starts in the new mode.
  task automatic wait_mode(input bit target, output int change_half);
    int spent;
    spent = 0;
    while (mode != target && spent < 4 * HALF) begin
      @(negedge clk);
      spent++;
    end
    if (mode != target) fail_scenario($sformatf("no change to mode %b", target));
    change_half = half;
  endtask

  // Move TEST at one cycle of the chop period, then stay until the muted
  // measurement is over and one strobed half has followed.
  task automatic move_test(input int at, input bit target);
    int change_half;
    wait_position(at);
    test = target;
    wait_mode(target, change_half);
    if (mode == target) begin
      if (target) rise_done[at] = 1'b1;
      else fall_done[at] = 1'b1;
    end
    run_halves(change_half + MUTE_HALVES + 1 - half);
  endtask

  task automatic reset_at_quarter;
    @(posedge clk);
    #(PERIOD / 4.0);
    rst_n = 1'b0;
  endtask

  task automatic release_reset;
    @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  task automatic finish_bench;
    int covered;
    if (running) close_group();
    covered = 0;
    for (int at = 0; at < 2 * HALF; at++) covered += rise_done[at] + fall_done[at];
    if (covered != 4 * HALF)
      fail_scenario($sformatf("TEST moved at %0d of 256 positions", covered));
    $display("checked %0d halves, %0d cycles and %0d reset cycles", halves_checked, cycles_checked,
             reset_cycles_checked);
    $display("test mode entered %0d times (%0d unmuted) and left %0d times", entries, unmuted_entries, exits);
    for (int id = 0; id < CHECKS; id++)
      $display("  %-18s made in %0d halves, failed in %0d", check_name[id], made[id], failed[id]);
    $display("failures = %0d", failures);
    $display("sequencer bench complete");
    $finish;
  endtask

  always @(posedge clk) begin
    if (cycles_run > CYCLE_LIMIT) begin
      fail_scenario("cycle limit reached");
      finish_bench();
    end
  end

  initial begin
    int change_half, entries_before;

    // Reset, then three whole measurements in normal mode
    repeat (4) @(negedge clk);
    release_reset();
    run_halves(1 + 3 * MUTE_HALVES);
    if (entries != 0 || exits != 0) fail_scenario("mode changed with TEST low");

    // TEST moved at every cycle of the chop period
    for (int at = 0; at < 2 * HALF; at++) begin
      move_test(at, 1'b1);
      move_test(at, 1'b0);
    end

    // Exit and entry again while the measurement is muted
    wait_position(20);
    test = 1'b1;
    wait_mode(1'b1, change_half);
    run_halves(3);
    test = 1'b0;
    wait_mode(1'b0, change_half);
    run_halves(1);
    test = 1'b1;
    wait_mode(1'b1, change_half);
    run_halves(MUTE_HALVES + 1);
    test = 1'b0;
    wait_mode(1'b0, change_half);
    run_halves(MUTE_HALVES + 1);

    // Pulses that end before the synchroniser passes them, and one across
    // the cycle where it does
    entries_before = entries;
    wait_position(30);
    test = 1'b1;
    repeat (40) @(negedge clk);
    test = 1'b0;
    wait_position(120);
    test = 1'b1;
    repeat (5) @(negedge clk);
    test = 1'b0;
    run_halves(4);
    if (entries != entries_before) fail_scenario("TEST pulses that ended early changed the mode");
    wait_position(124);
    test = 1'b1;
    repeat (3) @(negedge clk);
    test = 1'b0;
    run_halves(4);
    if (entries != entries_before + 1 || mode != 1'b0)
      fail_scenario("a TEST pulse held through the synchroniser did not enter and leave test mode");
    run_halves(MUTE_HALVES + 1);

    // Reset in a drive half with TEST high: the first entry is not muted
    wait_position(40);
    reset_at_quarter();
    test = 1'b1;
    repeat (3) @(negedge clk);
    entries_before = unmuted_entries;
    release_reset();
    wait_mode(1'b1, change_half);
    if (unmuted_entries != entries_before + 1) fail_scenario("the first entry after reset was muted");
    run_halves(2 * MUTE_HALVES + 1);
    test = 1'b0;
    wait_mode(1'b0, change_half);
    run_halves(MUTE_HALVES + 1);

    // Reset, then TEST raised in the first half after release
    wait_position(70);
    reset_at_quarter();
    repeat (2) @(negedge clk);
    release_reset();
    repeat (20) @(negedge clk);
    entries_before = unmuted_entries;
    test = 1'b1;
    wait_mode(1'b1, change_half);
    if (unmuted_entries != entries_before + 1) fail_scenario("an entry at the first decision was muted");
    run_halves(MUTE_HALVES + 1);
    test = 1'b0;
    wait_mode(1'b0, change_half);
    run_halves(MUTE_HALVES + 1);

    // Reset, then TEST raised after the first decision, which mutes
    reset_at_quarter();
    repeat (2) @(negedge clk);
    release_reset();
    run_halves(3);
    entries_before = unmuted_entries;
    test = 1'b1;
    wait_mode(1'b1, change_half);
    if (unmuted_entries != entries_before) fail_scenario("a later entry after reset was not muted");
    run_halves(MUTE_HALVES + 1);
    test = 1'b0;
    wait_mode(1'b0, change_half);
    run_halves(MUTE_HALVES + 1);

    finish_bench();
  end

endmodule
