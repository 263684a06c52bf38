`timescale 1ns/1fs

module tb_converter;

  localparam real CLOCK_PERIOD = 6.25;
  localparam int  LATENCY = 4;
  localparam int  SAMPLES = 200;
  localparam logic [14:0] GARBLED_WORD = 15'b111110000001111 ^ 15'h2aaa;

  logic        clk = 1'b0;
  logic        rst_b = 1'b0;
  logic        test = 1'b0;
  logic        win_long = 1'b0;
  logic        inject = 1'b0;
  logic [14:0] ph_p, ph_n, ring_ph_p;
  logic [2:0]  gs_p, gs_n;
  logic        hs_p, hs_n, ens_p, ens_n, tc_p, tc_n;
  logic [11:3] ch_p, ch_n;
  logic [7:0]  dout, adv_p, adv_n;
  logic        err, scan_out, scan_valid, en, clr_b, garbled, word_valid;
  logic [4:0]  phase_p, phase_n;
  logic [11:0] word_p, word_n;

  int     failures = 0;
  int     seed = 7031;
  longint history_p[$];
  longint history_n[$];

  always #(CLOCK_PERIOD / 2.0) clk = !clk;

  assign ph_p = inject ? GARBLED_WORD : ring_ph_p;

  catro_logic dut (.*);

  catro_ring_model ring_p (.clk(clk), .en(en), .clr_b(clr_b), .ph(ring_ph_p), .gs(gs_p), .hs(hs_p),
                           .ens(ens_p), .ch(ch_p), .tc(tc_p));
  catro_ring_model ring_n (.clk(clk), .en(en), .clr_b(clr_b), .ph(ph_n), .gs(gs_n), .hs(hs_n),
                           .ens(ens_n), .ch(ch_n), .tc(tc_n));

  function automatic int draw(input int range_size);
    return {$random(seed)} % range_size;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("FAIL converter %s", message);
  endtask

  // Advance of both rings over sample k, from the events the model counted.
  // DOUT shows sample k LATENCY clocks later.
  function automatic int truth(input int k);
    return int'((history_p[k] - history_p[k - 1]) - (history_n[k] - history_n[k - 1]));
  endfunction

  task automatic run(input real mhz_p, input real mhz_n);
    string label;
    int    total;
    int    total_absolute;
    int    exact;
    int    k;
    int    d;
    int    code;
    int    held;
    real   expected;
    label = $sformatf("%0.0f/%0.0f MHz", mhz_p, mhz_n);
    rst_b = 1'b0;
    ring_p.restart(mhz_p, real'(draw(1000)) / 1000.0);
    ring_n.restart(mhz_n, real'(draw(1000)) / 1000.0);
    ring_p.count_delay_lsb = real'(draw(7));
    ring_n.count_delay_lsb = real'(draw(7));
    ring_p.flag_delay_lsb = real'(draw(7));
    ring_n.flag_delay_lsb = real'(draw(7));
    history_p.delete();
    history_n.delete();
    repeat (10) @(negedge clk);
    rst_b = 1'b1;

    // after each edge, the model holds sample k and DOUT holds sample k - LATENCY
    total = 0;
    total_absolute = 0;
    exact = 0;
    for (k = 0; k < SAMPLES + 20; k++) begin
      @(negedge clk);
      history_p.push_back(ring_p.sampled_events);
      history_n.push_back(ring_n.sampled_events);
      if (k >= 20) begin
        code = int'($signed(dout));
        d = code - truth(k - LATENCY);
        total += code;
        total_absolute += (d < 0) ? -d : d;
        if (d == 0)
          exact++;
      end
    end
    expected = 30.0 * (mhz_p - mhz_n) / 160.0;
    if (err)
      fail($sformatf("%s ERR set without a garbled word", label));
    if (real'(total_absolute) / SAMPLES > 1.0)
      fail($sformatf("%s mean error %0.2f LSB", label, real'(total_absolute) / SAMPLES));
    if (real'(total) / SAMPLES < expected - 1.0 || real'(total) / SAMPLES > expected + 1.0)
      fail($sformatf("%s mean code %0.2f against %0.2f", label, real'(total) / SAMPLES, expected));
    $display("converter %s: mean code %0.2f (ideal %0.2f), %0d of %0d samples exact",
             label, real'(total) / SAMPLES, expected, exact, SAMPLES);

    // one garbled word on ring P, seen by the input registers at the next edge
    inject = 1'b1;
    @(negedge clk);
    history_p.push_back(ring_p.sampled_events);
    history_n.push_back(ring_n.sampled_events);
    inject = 1'b0;
    k++;
    repeat (2) begin
      @(negedge clk);
      history_p.push_back(ring_p.sampled_events);
      history_n.push_back(ring_n.sampled_events);
      k++;
    end
    held = int'($signed(dout));
    if (err)
      fail($sformatf("%s ERR set before the garbled word reached it", label));
    @(negedge clk);
    history_p.push_back(ring_p.sampled_events);
    history_n.push_back(ring_n.sampled_events);
    k++;
    if (!err)
      fail($sformatf("%s ERR not set by a garbled word", label));
    if (int'($signed(dout)) != held)
      fail($sformatf("%s DOUT moved from %0d to %0d on a garbled word", label, held, $signed(dout)));
    for (int i = 0; i < 5; i++) begin
      @(negedge clk);
      history_p.push_back(ring_p.sampled_events);
      history_n.push_back(ring_n.sampled_events);
      k++;
      d = int'($signed(dout)) - truth(k - LATENCY);
      if (d > 2 || d < -2)
        fail($sformatf("%s DOUT %0d after a garbled word, %0d expected", label, $signed(dout), truth(k - LATENCY)));
    end
  endtask

  initial begin
    run(300.0, 100.0);
    run(100.0, 300.0);
    run(230.0, 230.0);
    run(450.0, 60.0);
    run(173.0, 311.0);
    $display("tb_converter failures %0d", failures);
    $finish;
  end

endmodule
