module catro_ring_path (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        update,
  input  logic [14:0] ph,
  input  logic [2:0]  gs,
  input  logic        hs,
  output logic [2:0]  gs_held,
  output logic [4:0]  phase,
  output logic        garbled,
  output logic [7:0]  step,
  output logic        repeated,
  output logic [7:0]  advance
);

  // taps alternate in polarity along the ring
  localparam logic [14:0] ODD_TAPS = 15'h2aaa;

  logic [14:0] bits_held;
  logic        hs_held;
  logic [4:0]  phase_comb;
  logic        garbled_comb;
  logic [2:0]  gs_late;
  logic        hs_late;
  logic [7:0]  joined;
  logic [7:0]  joined_last;
  logic [5:0]  phase_difference;
  logic        borrow;
  logic [4:0]  phase_step;
  logic [2:0]  count_step;
  logic [5:0]  phase_sum;
  logic [5:0]  phase_wrapped;
  logic        carry;
  logic [2:0]  count_sum;
  logic [7:0]  joined_substitute;

  // Input registers. The odd taps are inverted on the way in, so that the
  // register resets to zero, the clean code of phase 29, and no garbled word
  // follows reset.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bits_held <= 15'd0;
      gs_held   <= 3'd0;
      hs_held   <= 1'b0;
    end else begin
      bits_held <= ph ^ ODD_TAPS;
      gs_held   <= gs;
      hs_held   <= hs;
    end

  // encode
  catro_encoder encoder (
    .bits   (bits_held),
    .phase  (phase_comb),
    .garbled(garbled_comb)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase   <= 5'd0;
      garbled <= 1'b0;
      gs_late <= 3'd0;
      hs_late <= 1'b0;
    end else begin
      phase   <= phase_comb;
      garbled <= garbled_comb;
      gs_late <= gs_held;
      hs_late <= hs_held;
    end

  // join
  catro_join phase_join (
    .phase (phase),
    .gs    (gs_late),
    .hs    (hs_late),
    .joined(joined)
  );

  // first difference modulo 240, on {count, phase} pairs
  assign phase_difference = {1'b0, joined[4:0]} - {1'b0, joined_last[4:0]};
  assign borrow           = phase_difference[5];
  assign phase_step       = borrow ? 5'(phase_difference + 6'd30) : 5'(phase_difference);
  assign count_step       = joined[7:5] - joined_last[7:5] - 3'(borrow);

  // Extrapolated pair, with both sums formed at once. Adding 2 modulo 32
  // subtracts 30, and its carry tells whether the phase wrapped.
  assign phase_sum         = {1'b0, joined_last[4:0]} + {1'b0, step[4:0]};
  assign phase_wrapped     = {1'b0, joined_last[4:0]} + {1'b0, step[4:0]} + 6'd2;
  assign carry             = phase_wrapped[5];
  assign count_sum         = joined_last[7:5] + step[7:5];
  assign joined_substitute = carry ? {count_sum + 3'd1, phase_wrapped[4:0]} : {count_sum, phase_sum[4:0]};

  // a garbled word repeats the last step, and the joined phase runs on by it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step        <= 8'd0;
      joined_last <= 8'd0;
      repeated    <= 1'b0;
    end else begin
      if (update) begin
        step        <= garbled ? step : {count_step, phase_step};
        joined_last <= garbled ? joined_substitute : joined;
      end else if (load) begin
        joined_last <= joined;
      end
      repeated <= (load || update) && garbled;
    end

  // advance in LSB, 30 count + phase
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      advance <= 8'd0;
    else
      advance <= step - {4'd0, step[7:5], 1'b0};

endmodule
