`timescale 1ns/1ps

module tb_join;

  logic [4:0] phase;
  logic [2:0] gs;
  logic       hs;
  logic [7:0] joined;
  int         failures = 0;
  int         cases = 0;
  int         worst = 0;

  catro_join dut (.phase(phase), .gs(gs), .hs(hs), .joined(joined));

  function automatic logic [2:0] to_gray(input int value);
    logic [2:0] binary;
    binary = 3'(value);
    return binary ^ (binary >> 1);
  endfunction

  // Sample at phase truth of period count. The count moves count_delay LSB
  // after T0 rises and the flag copies its parity flag_delay LSB after phase 20.
  initial begin
    for (int count = 0; count < 8; count++)
      for (int truth = 0; truth < 30; truth++)
        for (int count_delay = 0; count_delay <= 6; count_delay++)
          for (int flag_delay = -1; flag_delay <= 6; flag_delay++)
            for (int error = -2; error <= 2; error++) begin
              int seen;
              int expected;
              int d;
              int value;
              seen  = (truth < count_delay) ? count - 1 : count;
              gs    = to_gray((seen + 8) % 8);
              hs    = (truth < 20 + flag_delay) ? 1'((count + 7) % 2) : 1'(count % 2);
              phase = 5'((truth + error + 30) % 30);
              #1;
              expected = (30 * count + truth) % 240;
              value = 30 * int'(joined[7:5]) + int'(joined[4:0]);
              d = (value - expected + 480) % 240;
              if (d > 120)
                d = 240 - d;
              cases++;
              if (d > 2 || joined[4:0] >= 5'd30) begin
                failures++;
                if (failures <= 20)
                  $display("FAIL join: count %0d phase %0d delays %0d/%0d error %0d gives %0d, expected %0d",
                           count, truth, count_delay, flag_delay, error, value, expected);
              end else if (d > worst) begin
                worst = d;
              end
            end
    $display("join: %0d failures in %0d cases, worst error %0d LSB", failures, cases, worst);
    $display("tb_join failures %0d", failures);
    $finish;
  end

endmodule
