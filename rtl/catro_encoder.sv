module catro_encoder (
  input  logic [14:0] ph,
  output logic [4:0]  phase,
  output logic        garbled
);

  // taps alternate in polarity along the ring
  localparam logic [14:0] ODD_TAPS = 15'h2aaa;

  // reorderings of up to this many adjacent transitions are decoded
  localparam int BUBBLE_SPAN = 6;

  // the second window starts this many taps into the circular code
  localparam int SHIFT = 8;

  typedef struct packed {
    logic [4:0] phase;
    logic       placed;
    logic [3:0] margin;
  } placement_t;

  // Count the ones of one 15-bit window and place the front inside it. The
  // window's first bit tells which half of the period the front is in, and is
  // trusted only when the front sits away from the window's edges.
  function automatic placement_t place(input logic [14:0] window, input int start);
    placement_t result;
    logic [14:0] run;
    logic [14:0] mismatch;
    logic [14:0] beyond;
    int boundary;
    int position;

    // invert a window that starts with zeros
    run      = window[0] ? window : ~window;
    boundary = $countones(run);
    position = window[0] ? start + boundary - 1 : start + boundary + 14;
    if (position >= 30)
      position -= 30;

    // mismatches against the clean code of the result
    mismatch = run ^ ~(15'h7fff << boundary);

    // beyond[i] flags a mismatch at bit i or above
    beyond   = mismatch;
    beyond  |= beyond >> 1;
    beyond  |= beyond >> 2;
    beyond  |= beyond >> 4;
    beyond  |= beyond >> 8;

    // placed when every mismatch lies within BUBBLE_SPAN adjacent bits
    result.placed = !(|(mismatch & (beyond >> BUBBLE_SPAN)));
    result.phase  = position[4:0];
    result.margin = (boundary < 15 - boundary) ? boundary[3:0] : 4'(15 - boundary);
    return result;
  endfunction

  logic [14:0] bits;
  logic [14:0] window_low;
  logic [14:0] window_shifted;
  placement_t  low;
  placement_t  shifted;
  logic        use_low;

  // the circular code is {~bits, bits}, and the second window starts at its bit SHIFT
  assign bits           = ph ^ ODD_TAPS;
  assign window_low     = bits;
  assign window_shifted = {~bits[SHIFT-1:0], bits[14:SHIFT]};

  assign low     = place(window_low, 0);
  assign shifted = place(window_shifted, SHIFT);

  // take the window whose front sits farther from its edges
  assign use_low = low.placed && (!shifted.placed || low.margin >= shifted.margin);
  assign garbled = !low.placed && !shifted.placed;
  assign phase   = garbled ? 5'd0 : use_low ? low.phase : shifted.phase;

endmodule
