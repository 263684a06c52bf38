`timescale 1ns/1fs

module tb_model;

  localparam int LATENCY = 4;
  localparam int SINE_SAMPLES = 2000;
  localparam int STEP_SAMPLES = 1200;
  localparam int STEP_LENGTH = 100;

  logic       clk = 1'b0;
  logic       rst_b = 1'b0;
  logic [7:0] dout;
  logic       err;
  int         failures = 0;
  int         checked = 0;
  int         clocks = 0;
  int         worst = 0;
  int         expected [$];
  longint     last_p;
  longint     last_n;
  string      phase = "sine";

  catro_model dut (.clk, .rst_b, .dout, .err);

  always #3.125 clk = !clk;

  // expected code of each sample, from the model's own tap events
  always @(negedge clk) begin
    int want;
    clocks++;
    if (clocks > 1)
      expected.push_back(int'((dut.rings.events_p - last_p) - (dut.rings.events_n - last_n)));
    last_p = dut.rings.events_p;
    last_n = dut.rings.events_n;

    // the logic shows sample k after clock edge k + LATENCY
    if (clocks > 16 && expected.size() > LATENCY) begin
      want = expected[expected.size() - 1 - LATENCY];
      checked++;
      if ($isunknown(dout) || $signed(dout) != want) begin
        failures++;
        if (failures <= 10)
          $display("FAIL model %s clock %0d: dout %0d, expected %0d", phase, clocks, $signed(dout), want);
      end
      if (want > worst || -want > worst)
        worst = (want > 0) ? want : -want;
    end
  end

  initial begin
    // a 5 MHz sine near full scale, with the noise estimates switched on
    dut.rings.amplitude = 0.39;
    dut.rings.frequency = 4.99e6;
    dut.rings.input_noise_uv = 300.0;
    dut.rings.period_jitter_fs = 2000.0;
    #(10.0);
    rst_b = 1'b1;
    wait (clocks == SINE_SAMPLES);

    // full-scale steps in both directions
    phase = "steps";
    dut.rings.amplitude = 0.4;
    dut.rings.step_samples = STEP_LENGTH;
    wait (clocks == SINE_SAMPLES + STEP_SAMPLES);

    if (err) begin
      failures++;
      $display("FAIL model: ERR set by the model's ideal taps");
    end
    $display("model: %0d failures in %0d samples, largest code %0d", failures, checked, worst);
    $display("tb_model failures %0d", failures);
    $finish;
  end

endmodule
