module catro_join (
  input  logic [4:0] phase,
  input  logic [2:0] gs,
  input  logic       hs,
  output logic [7:0] joined
);

  logic [2:0] count;
  logic [2:0] corrected;
  logic       parity;

  assign count  = {gs[2], gs[2] ^ gs[1], gs[2] ^ gs[1] ^ gs[0]};
  assign parity = count[0];

  // stale count early in the period, or a code wrapped past the count
  always_comb begin
    if (phase < 5'd17 && parity == hs)
      corrected = count + 3'd1;
    else if (phase >= 5'd28 && parity != hs)
      corrected = count - 3'd1;
    else
      corrected = count;
  end

  // the pair {count, phase} stands for 30 count + phase
  assign joined = {corrected, phase};

endmodule
