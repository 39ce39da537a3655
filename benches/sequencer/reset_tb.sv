`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 1.0e9 / 32768.0;  // ns
  localparam int BITS = 32;
  localparam int CYCLES_AFTER_RELEASE = 200;

  logic clk = 1'bx;
  logic rst_n;
  logic test = 1'bx;
  real outp, outn;
  logic strobe, chop;
  logic [1:0] phase;

  julion_fe_model dut (
      .clk(clk), .rst_n(rst_n), .test(test),
      .outp(outp), .outn(outn),
      .strobe(strobe), .chop(chop), .phase(phase));

  string names[BITS] = '{
      "byp", "cha_e1", "cha_e2", "chb_e1", "chb_e2", "k1", "k2", "k3", "k4", "ia_rst",
      "p_sns", "p_ref", "p_refx", "p_tref", "p_trefx", "p_tsns",
      "n_sns", "n_ref", "n_refx", "n_tref", "n_trefx", "n_tsns",
      "short_in", "tst", "strobe", "chop", "phase[1]", "phase[0]",
      "model strobe", "model chop", "model phase[1]", "model phase[0]"};

  bit seen[BITS];
  int unknown_outputs = 0;
  int checkpoints = 0;

  task automatic count_unknown(input string when);
    logic [BITS-1:0] value;
    value = {dut.sequencer.byp, dut.sequencer.cha_e1, dut.sequencer.cha_e2,
             dut.sequencer.chb_e1, dut.sequencer.chb_e2,
             dut.sequencer.k1, dut.sequencer.k2, dut.sequencer.k3, dut.sequencer.k4,
             dut.sequencer.ia_rst,
             dut.sequencer.p_sns, dut.sequencer.p_ref, dut.sequencer.p_refx,
             dut.sequencer.p_tref, dut.sequencer.p_trefx, dut.sequencer.p_tsns,
             dut.sequencer.n_sns, dut.sequencer.n_ref, dut.sequencer.n_refx,
             dut.sequencer.n_tref, dut.sequencer.n_trefx, dut.sequencer.n_tsns,
             dut.sequencer.short_in, dut.sequencer.tst, dut.sequencer.strobe,
             dut.sequencer.chop, dut.sequencer.phase,
             strobe, chop, phase};
    for (int i = 0; i < BITS; i++) begin
      if ((value[BITS-1-i] !== 1'b0 && value[BITS-1-i] !== 1'b1) && !seen[i]) begin
        seen[i] = 1'b1;
        unknown_outputs++;
        $display("UNKNOWN %s is %b %s", names[i], value[BITS-1-i], when);
      end
    end
    checkpoints++;
  endtask

  initial begin
    rst_n = 1'b0;

    // Clock still unknown, so only the asynchronous reset acts
    #(PERIOD);
    count_unknown("in reset with the clock unknown");

    clk = 1'b0;
    repeat (8) begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
    end
    count_unknown("in reset with the clock running and TEST unknown");

    // TEST is driven from here on, because the synchroniser samples it after release
    test = 1'b0;
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
    rst_n = 1'b1;
    for (int cycle = 1; cycle <= CYCLES_AFTER_RELEASE; cycle++) begin
      #(PERIOD / 2.0) clk = 1'b1;
      #(PERIOD / 2.0) clk = 1'b0;
      count_unknown($sformatf("in cycle %0d after release", cycle));
    end

    $display("checked %0d output bits at %0d points", BITS, checkpoints);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset test complete");
    $finish;
  end

endmodule
