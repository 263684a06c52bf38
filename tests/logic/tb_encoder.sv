`timescale 1ns/1ps

module tb_encoder;

  logic [14:0]      ph;
  logic [14:0]      placed;
  logic [14:0][2:0] ahead;
  logic [4:0]       phase;
  logic             garbled;
  int               failures = 0;
  int               cases = 0;
  int               worst = 0;

  int               placed_words;

  // error of the last decoded word in LSB, -1 when flagged
  int               error;

  // both halves of the encoder, without the register between them
  catro_encoder dut (.bits(ph ^ 15'h2aaa), .placed(placed), .ahead(ahead), .placed_held(placed), .ahead_held(ahead),
                     .phase(phase), .garbled(garbled));

  function automatic int distance(input int a, input int b);
    int d;
    d = (a - b + 60) % 30;
    return (d > 15) ? 30 - d : d;
  endfunction

  // tap word after events 0 .. last of a period, except those in skipped
  function automatic logic [14:0] word_after(input int last, input logic [63:0] skipped);
    logic [14:0] bits;
    int slot;
    bits = 15'd0;
    for (int e = 0; e <= last; e++) begin
      if (!skipped[e]) begin
        slot = e % 30;
        if (slot < 15)
          bits[slot] = 1'b1;
        else
          bits[slot - 15] = 1'b0;
      end
    end
    return bits ^ 15'h2aaa;
  endfunction

  task automatic expect_phase(input string label, input logic [14:0] word, input int truth, input int tolerance);
    ph = word;
    #1;
    cases++;
    error = garbled ? -1 : distance(int'(phase), truth);
    if (garbled || error > tolerance) begin
      failures++;
      if (failures <= 20)
        $display("FAIL encoder %s: ph=%h phase=%0d garbled=%b expected %0d", label, word, phase, garbled, truth);
    end else if (error > worst) begin
      worst = error;
    end
  endtask

  task automatic expect_garbled(input string label, input logic [14:0] word);
    ph = word;
    #1;
    cases++;
    if (!garbled) begin
      failures++;
      $display("FAIL encoder %s: ph=%h decoded as %0d, not flagged", label, word, phase);
    end
  endtask

  // Reorder a group of adjacent events, first..first+width-1, and stop after
  // taken of them. The answer is the number of events that have occurred.
  task automatic reordered(input int width);
    int order[6];
    int pool[6];
    int orders;
    int rest;
    int pick;
    int width_worst;
    int width_cases;
    int width_garbled;
    logic [63:0] skipped;
    width_worst = 0;
    width_cases = 0;
    width_garbled = 0;
    orders = 1;
    for (int i = 2; i <= width; i++)
      orders *= i;
    for (int first = 0; first < 30; first++)
      for (int code = 0; code < orders; code++) begin
        // code in the factorial number system picks each event from those left
        for (int i = 0; i < width; i++)
          pool[i] = i;
        rest = code;
        for (int i = 0; i < width; i++) begin
          pick = rest % (width - i);
          rest /= width - i;
          order[i] = pool[pick];
          for (int j = pick; j < width - i - 1; j++)
            pool[j] = pool[j + 1];
        end
        for (int taken = 0; taken <= width; taken++) begin
          skipped = 64'd0;
          for (int i = taken; i < width; i++)
            skipped[first + order[i]] = 1'b1;
          expect_phase($sformatf("reorder w%0d at %0d order %0d taken %0d", width, first, code, taken),
                       word_after(first + width - 1, skipped), (first + taken - 1 + 30) % 30, 2);
          width_cases++;
          if (error < 0)
            width_garbled++;
          else if (error > width_worst)
            width_worst = error;
        end
      end
    $display("reorder width %0d: worst %0d LSB, garbled %0.2f%% of %0d codes", width, width_worst,
             100.0 * width_garbled / width_cases, width_cases);
  endtask

  initial begin
    // hand-made words
    expect_phase("T0 just rose", 15'h2aab, 0, 0);
    expect_phase("T1 just fell", 15'h2aa9, 1, 0);
    expect_phase("T14 just rose", 15'h5555, 14, 0);
    expect_phase("T0 just fell", 15'h5554, 15, 0);
    expect_phase("T14 just fell", 15'h2aaa, 29, 0);

    // clean codes
    for (int p = 0; p < 30; p++)
      expect_phase($sformatf("clean %0d", p), word_after(p, 64'd0), p, 0);

    // bubbles across the wrap at tap 0, both orders
    expect_phase("T0 late, T1 fell", word_after(31, 64'h1 << 30), 0, 2);
    expect_phase("T14 late, T0 rose", word_after(30, 64'h1 << 29), 29, 2);
    expect_phase("T14 and T13 late, T0 rose", word_after(30, (64'h1 << 29) | (64'h1 << 28)), 28, 2);
    expect_phase("T0 and T1 late, T2 rose", word_after(32, (64'h1 << 30) | (64'h1 << 31)), 0, 2);

    // bubbles across the wrap at tap 14, both orders
    expect_phase("T14 late, T0 fell", word_after(15, 64'h1 << 14), 14, 2);
    expect_phase("T0 late, T1 rose", word_after(16, 64'h1 << 15), 15, 2);
    expect_phase("T13 and T14 late, T0 fell", word_after(15, (64'h1 << 13) | (64'h1 << 14)), 13, 2);
    expect_phase("T0 and T1 late, T2 fell", word_after(17, (64'h1 << 15) | (64'h1 << 16)), 15, 2);

    // every order of up to six adjacent transitions
    for (int width = 2; width <= 6; width++)
      reordered(width);

    // two fronts far apart, and stray bits far from the front
    expect_garbled("fronts at 3 and 10", 15'b111110000001111 ^ 15'h2aaa);
    expect_garbled("fronts at 4 and 19", 15'b000001111100000 ^ 15'h2aaa);
    expect_garbled("fronts at 2 and 9", 15'b000000111111000 ^ 15'h2aaa);
    expect_garbled("alternating", 15'h0000);
    expect_garbled("stray one far from the front", word_after(3, 64'd0) ^ 15'h0400);
    expect_garbled("stray zero far from the front", word_after(12, 64'd0) ^ 15'h0020);

    // the reorderings give 960 distinct words, and no other word may be placed
    placed_words = 0;
    for (int word = 0; word < 32768; word++) begin
      ph = 15'(word);
      #1;
      if (!garbled)
        placed_words++;
    end
    cases++;
    if (placed_words != 960) begin
      failures++;
      $display("FAIL encoder: %0d of 32768 words placed, 960 expected", placed_words);
    end

    $display("encoder: %0d failures in %0d cases, worst bubble error %0d LSB, %0d words placed", failures, cases,
             worst, placed_words);
    $display("tb_encoder failures %0d", failures);
    $finish;
  end

endmodule
