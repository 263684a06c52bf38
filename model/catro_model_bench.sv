`timescale 1ns/1fs

// Runs the model and writes one output code a line, signed.
module catro_model_bench;

  localparam real PERIOD = 6.25;

  logic clk = 1'b0;
  logic rst_b = 1'b0;
  logic [7:0] dout;
  logic err;
  int samples = 8192;
  int settle = 64;
  int handle;
  int written = 0;
  int clocks = 0;
  string path;

  catro_model dut (.clk, .rst_b, .dout, .err);

  always #(PERIOD / 2) clk = !clk;

  initial begin
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("settle=%d", settle));
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "model bench: no +out=FILE");
    handle = $fopen(path, "w");
    if (handle == 0)
      $fatal(1, "model bench: cannot write %s", path);
    #(10.0);
    rst_b = 1'b1;
  end

  // codes are read half a period after the edge that shows them
  always @(negedge clk) begin
    clocks++;
    if (clocks > settle && written < samples) begin
      if ($isunknown(dout))
        $fatal(1, "model bench: unknown output code at clock %0d", clocks);
      $fdisplay(handle, "%0d", $signed(dout));
      written++;
      if (written == samples) begin
        $fclose(handle);
        $display("model bench: %0d codes, err %b", written, err);
        $finish;
      end
    end
  end

endmodule
