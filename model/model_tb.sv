// Testbench that logs the model's STROBE samples as the host takes them.

`timescale 1ns / 1ps

module model_tb;

  localparam real CLOCK_PERIOD = 1e9 / 32768.0;  // ns
  localparam real RELEASE = 60e3;                // ns, as on the function board

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic test = 1'b0;
  real outp, outn;
  logic strobe, chop;
  logic [1:0] phase;
  int strobes;

  julion_fe_model dut (.clk, .rst_n, .test, .outp, .outn, .strobe, .chop, .phase);

  // CLOCK AND RESET
  initial begin
    #1000;
    forever begin
      clk = 1'b1;
      #(CLOCK_PERIOD / 2);
      clk = 1'b0;
      #(CLOCK_PERIOD / 2);
    end
  end

  initial begin
    if (!$value$plusargs("strobes=%d", strobes)) strobes = 12;
    if ($test$plusargs("test")) test = 1'b1;
    #(RELEASE);
    rst_n = 1'b1;
  end

  // SAMPLES
  // The model settles its outputs in the time step of the falling edge, so the
  // sample is read one picosecond later.
  initial begin
    int count;
    real t;

    #1;
    $display("board rx_ohm %.10g rref_ohm %.10g vex_v %.10g", dut.rx, dut.rref, dut.vex);
    for (count = 1; count <= strobes; count++) begin
      @(posedge strobe);
      @(negedge strobe);
      t = $realtime * 1e-9;
      #0.001;
      $display("strobe %0d %.10g %.10g %0d %0d", count, t, outp - outn, chop, phase);
    end
    $display("model done");
    $finish;
  end

  // DRIVE START
  // With +wave the current through Rref is logged every microsecond over the first
  // 400 us of the third and fourth drive halves, the second chop period after release.
  initial begin
    int opening, step;

    if ($test$plusargs("wave")) begin
      for (opening = 1; opening <= 4; opening++) begin
        @(negedge dut.byp);
        if (opening < 3) continue;
        #0.001;
        for (step = 0; step <= 400; step++) begin
          $display("wave %s %0d %.10g", dut.direction > 0 ? "high" : "low", step,
                   dut.rref_current($realtime * 1e-9));
          #1000;
        end
      end
    end
  end

  // A stuck sequencer must not leave the run hanging.
  initial begin
    #2000;
    repeat (64 * (strobes + 30)) @(posedge clk);
    $fatal(1, "model: %0d STROBEs expected, the run timed out", strobes);
  end

endmodule
