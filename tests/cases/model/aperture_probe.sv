`timescale 1ns/1fs

// prints the model's aperture offset at the ring frequencies given by +at=F1,F2,...
module aperture_probe;
  logic clk = 1'b0;
  logic en = 1'b0;
  string list;
  string item;
  real f;
  int start;

  catro_model_rings rings (.clk, .en);

  initial begin
    #1;
    if (!$value$plusargs("at=%s", list))
      $fatal(1, "probe: no +at=LIST");
    start = 0;
    for (int k = 0; k <= list.len(); k++)
      if (k == list.len() || list[k] == ",") begin
        item = list.substr(start, k - 1);
        f = item.atoreal();
        $display("aperture %.3f MHz %.6f LSB", f, rings.aperture_at(f));
        start = k + 1;
      end
    $finish;
  end
endmodule
