module catro_logic (
  input  logic        clk,
  input  logic        rst_b,
  input  logic        test,
  input  logic        win_long,
  input  logic [14:0] ph_p,
  input  logic [14:0] ph_n,
  input  logic [2:0]  gs_p,
  input  logic        hs_p,
  input  logic [2:0]  gs_n,
  input  logic        hs_n,
  input  logic        ens_p,
  input  logic        ens_n,
  input  logic [11:3] ch_p,
  input  logic [11:3] ch_n,
  output logic [7:0]  dout,
  output logic        err,
  output logic        scan_out,
  output logic        scan_valid,
  output logic        en,
  output logic        clr_b,
  output logic [4:0]  phase_p,
  output logic [4:0]  phase_n,
  output logic        garbled,
  output logic [7:0]  adv_p,
  output logic [7:0]  adv_n,
  output logic [11:0] word_p,
  output logic [11:0] word_n,
  output logic        word_valid
);

  logic       rst_n;
  logic [1:0] fill;
  logic       load;
  logic       update;
  logic [2:0] gs_p_held;
  logic [2:0] gs_n_held;
  logic       garbled_p;
  logic       garbled_n;
  logic [7:0] step_p;
  logic [7:0] step_n;
  logic       repeated_p;
  logic       repeated_n;
  logic [3:0] count_difference;
  logic [5:0] phase_difference;
  logic [7:0] dout_next;

  catro_reset_sync reset_sync (.clk(clk), .rst_b(rst_b), .rst_n(rst_n));

  // pipeline fill after reset
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      fill <= 2'd0;
    else if (fill != 2'd3)
      fill <= fill + 2'd1;

  assign load   = (fill == 2'd2);
  assign update = (fill == 2'd3);

  // rings
  catro_ring_path ring_p (
    .clk         (clk),
    .rst_n       (rst_n),
    .load        (load),
    .update      (update),
    .ph          (ph_p),
    .gs          (gs_p),
    .hs          (hs_p),
    .gs_held     (gs_p_held),
    .phase       (phase_p),
    .garbled     (garbled_p),
    .step        (step_p),
    .repeated    (repeated_p),
    .advance     (adv_p)
  );

  catro_ring_path ring_n (
    .clk         (clk),
    .rst_n       (rst_n),
    .load        (load),
    .update      (update),
    .ph          (ph_n),
    .gs          (gs_n),
    .hs          (hs_n),
    .gs_held     (gs_n_held),
    .phase       (phase_n),
    .garbled     (garbled_n),
    .step        (step_n),
    .repeated    (repeated_n),
    .advance     (adv_n)
  );

  assign garbled = garbled_p || garbled_n;

  // The output code is formed from the {count, phase} steps, in which
  // adv = 30 count + phase, so that it is ready in the same stage as the
  // advances. DOUT holds over a garbled word.
  assign count_difference = {1'b0, step_p[7:5]} - {1'b0, step_n[7:5]};
  assign phase_difference = {1'b0, step_p[4:0]} - {1'b0, step_n[4:0]};
  assign dout_next        = 8'(30 * $signed(count_difference)) + 8'($signed(phase_difference));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dout <= 8'd0;
      err  <= 1'b0;
    end else begin
      if (!repeated_p && !repeated_n)
        dout <= dout_next;
      err <= err || repeated_p || repeated_n;
    end

  // test mode
  catro_testmode testmode (
    .clk       (clk),
    .rst_n     (rst_n),
    .test      (test),
    .win_long  (win_long),
    .ens_p     (ens_p),
    .ens_n     (ens_n),
    .gs_p      (gs_p_held),
    .gs_n      (gs_n_held),
    .ch_p      (ch_p),
    .ch_n      (ch_n),
    .en        (en),
    .clr_b     (clr_b),
    .word_p    (word_p),
    .word_n    (word_n),
    .word_valid(word_valid),
    .scan_out  (scan_out),
    .scan_valid(scan_valid)
  );

endmodule
