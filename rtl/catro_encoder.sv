module catro_encoder (
  input  logic [14:0]      bits,
  output logic [14:0]      placed,
  output logic [14:0][2:0] ahead,
  input  logic [14:0]      placed_held,
  input  logic [14:0][2:0] ahead_held,
  output logic [4:0]       phase,
  output logic             garbled
);

  // reorderings of up to this many adjacent transitions are decoded
  localparam int BUBBLE_SPAN = 6;

  // ones that a candidate front needs right behind it
  localparam int LEAD = 14 - BUBBLE_SPAN;

  logic [29:0]      code;
  logic [59:0]      twice;
  logic [14:0][4:0] candidate;

  // circular code with one run of 15 ones
  assign code  = {~bits, bits};
  assign twice = {code, code};

  // A word is a reordering of up to BUBBLE_SPAN adjacent transitions exactly
  // when its code holds LEAD + 1 ones in a row. Only even fronts are tried, so
  // the run may end at the front or one bit past it, and the front's phase
  // counts the ones among the next BUBBLE_SPAN + 1 bits.
  for (genvar index = 0; index < 15; index++) begin : fronts
    localparam int FRONT = 2 * index;

    logic [5:0] position;

    // early half, ahead of a register
    assign placed[index] = &twice[FRONT + 30 -: LEAD] && (twice[FRONT + 30 - LEAD] || twice[FRONT + 1]);
    assign ahead[index]  = 3'($countones(twice[FRONT + 1 +: BUBBLE_SPAN + 1]));

    // late half
    assign position         = 6'(FRONT) + 6'(ahead_held[index]);
    assign candidate[index] = 5'((position >= 6'd30) ? position - 6'd30 : position);
  end

  // every placed front gives the same phase
  always_comb begin
    phase = 5'd0;
    for (int index = 0; index < 15; index++)
      if (placed_held[index])
        phase |= candidate[index];
  end

  assign garbled = !(|placed_held);

endmodule
