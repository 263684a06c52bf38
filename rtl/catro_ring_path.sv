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

  logic [14:0]      bits;
  logic [14:0]      placed;
  logic [14:0][2:0] ahead;
  logic [14:0]      idle_placed;
  logic [14:0][2:0] idle_ahead;
  logic [14:0]      placed_held;
  logic [14:0][2:0] ahead_held;
  logic             hs_held;
  logic [4:0]       phase_comb;
  logic             garbled_comb;
  logic [7:0]       joined_comb;
  logic [7:0]       joined;
  logic [7:0]       joined_last;
  logic [5:0]       phase_difference;
  logic             borrow;
  logic [4:0]       phase_step;
  logic [2:0]       count_step;
  logic [5:0]       phase_sum;
  logic             carry;
  logic [7:0]       joined_substitute;

  // The early half of the encoder sits ahead of the input registers, which
  // have most of a clock to spare after the sampler flops.
  assign bits = ph ^ ODD_TAPS;

  catro_encoder encoder (
    .bits       (bits),
    .placed     (placed),
    .ahead      (ahead),
    .placed_held(placed_held),
    .ahead_held (ahead_held),
    .phase      (phase_comb),
    .garbled    (garbled_comb)
  );

  // encoding of the clean code of phase 29, so that no garbled word follows reset
  catro_encoder idle_encoder (
    .bits       (15'd0),
    .placed     (idle_placed),
    .ahead      (idle_ahead),
    .placed_held(idle_placed),
    .ahead_held (idle_ahead),
    .phase      (),
    .garbled    ()
  );

  // input registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      placed_held <= idle_placed;
      ahead_held  <= idle_ahead;
      gs_held     <= 3'd0;
      hs_held     <= 1'b0;
    end else begin
      placed_held <= placed;
      ahead_held  <= ahead;
      gs_held     <= gs;
      hs_held     <= hs;
    end

  // join
  catro_join phase_join (
    .phase (phase_comb),
    .gs    (gs_held),
    .hs    (hs_held),
    .joined(joined_comb)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      joined  <= 8'd0;
      garbled <= 1'b0;
    end else begin
      joined  <= joined_comb;
      garbled <= garbled_comb;
    end

  assign phase = joined[4:0];

  // first difference modulo 240, on {count, phase} pairs
  assign phase_difference = {1'b0, joined[4:0]} - {1'b0, joined_last[4:0]};
  assign borrow           = phase_difference[5];
  assign phase_step       = borrow ? 5'(phase_difference + 6'd30) : 5'(phase_difference);
  assign count_step       = joined[7:5] - joined_last[7:5] - 3'(borrow);

  // joined phase run on by the last step
  assign phase_sum         = {1'b0, joined_last[4:0]} + {1'b0, step[4:0]};
  assign carry             = phase_sum >= 6'd30;
  assign joined_substitute = {joined_last[7:5] + step[7:5] + 3'(carry), 5'(carry ? phase_sum - 6'd30 : phase_sum)};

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
