`timescale 1ns/1fs

// Real-number model of the two rings, their samplers and counters. Each
// ring's frequency follows its corner's measured knots, and its phase is
// integrated between sample clocks in steps far below one LSB. The noise
// terms are estimates from .noise runs, because ngspice has no periodic
// noise analysis.
module catro_model_rings #(
  parameter int  KNOTS = 9,
  parameter int  STEPS_PER_SAMPLE = 1024,
  parameter real SAMPLE_PERIOD = 6.25
) (
  input  logic        clk,
  input  logic        en,
  output logic [14:0] ph_p = 15'h2aaa,
  output logic [14:0] ph_n = 15'h2aaa,
  output logic [2:0]  gs_p = 3'd0,
  output logic [2:0]  gs_n = 3'd0,
  output logic        hs_p = 1'b1,
  output logic        hs_n = 1'b1,
  output logic        ens_p = 1'b0,
  output logic        ens_n = 1'b0,
  output logic [11:3] ch_p = 9'd0,
  output logic [11:3] ch_n = 9'd0
);

  localparam real TWO_PI = 6.283185307179586;
  localparam real BAND_LOW = 10.0e3;
  localparam real BAND_HIGH = 5.0e6;

  // tuning knots: differential input (V) against frequency (MHz)
  real level [KNOTS];
  real tuning_p [KNOTS];
  real tuning_n [KNOTS];

  // input source
  real amplitude = 0.0;
  real frequency = 0.0;
  real offset = 0.0;
  int  step_samples = 0;

  // falling taps seen this many LSB after their place on the ring, measured
  // on transistors at the fastest and the slowest ring and taken in between
  // by the ring's frequency
  real aperture_offset_lsb = 0.0;
  real aperture_fast_mhz = 0.0;
  real aperture_slow_lsb = 0.0;
  real aperture_slow_mhz = 0.0;

  // noise estimates
  real input_noise_uv = 0.0;
  real period_jitter_fs = 0.0;
  int  seed_input = 1;
  int  seed_p = 2;
  int  seed_n = 3;

  // state, phases in ring periods
  real    phase_p = 0.0;
  real    phase_n = 0.5;
  real    last_time = 0.0;
  longint events_p = 0;
  longint events_n = 0;
  longint en_cycle_p = 0;
  longint en_cycle_n = 0;
  logic   en_seen = 1'b0;
  int     segment = 0;

  // Newton form of the cubic through the four knots around each interval,
  // the same local cubic as the knots' harmonic figures use
  real node [KNOTS - 1][3];
  real newton_p [KNOTS - 1][4];
  real newton_n [KNOTS - 1][4];

  task automatic prepare_cubics;
    int  first;
    real x [4];
    real d [4];
    for (int i = 0; i < KNOTS - 1; i++) begin
      first = (i < 1) ? 0 : (i > KNOTS - 4) ? KNOTS - 4 : i - 1;
      for (int j = 0; j < 4; j++)
        x[j] = level[first + j];
      for (int j = 0; j < 3; j++)
        node[i][j] = x[j];
      for (int ring = 0; ring < 2; ring++) begin
        for (int j = 0; j < 4; j++)
          d[j] = ring ? tuning_n[first + j] : tuning_p[first + j];
        for (int order = 1; order < 4; order++)
          for (int j = 3; j >= order; j--)
            d[j] = (d[j] - d[j - 1]) / (x[j] - x[j - order]);
        for (int j = 0; j < 4; j++)
          if (ring)
            newton_n[i][j] = d[j];
          else
            newton_p[i][j] = d[j];
      end
    end
  endtask

  function automatic real source(input real t);
    if (step_samples > 0)
      return offset + ((longint'($floor(t / (step_samples * SAMPLE_PERIOD))) % 2 == 0) ? -amplitude : amplitude);
    return offset + amplitude * $sin(TWO_PI * frequency * t * 1.0e-9);
  endfunction

  // tap word after the given number of tap events, T0 rising at event 0
  function automatic logic [14:0] taps(input longint events);
    int slot;
    logic [14:0] word;
    slot = int'(events % 30);
    for (int k = 0; k < 15; k++)
      word[k] = ((slot < 15) ? (k <= slot) : (k > slot - 15)) ^ (k % 2 == 1);
    return word;
  endfunction

  // offset at a ring frequency in MHz, held at the measured value beyond either end
  function automatic real aperture_at(input real f_mhz);
    if (aperture_slow_mhz <= 0.0 || aperture_fast_mhz <= aperture_slow_mhz || f_mhz >= aperture_fast_mhz)
      return aperture_offset_lsb;
    if (f_mhz <= aperture_slow_mhz)
      return aperture_slow_lsb;
    return aperture_slow_lsb + (aperture_offset_lsb - aperture_slow_lsb)
           * (f_mhz - aperture_slow_mhz) / (aperture_fast_mhz - aperture_slow_mhz);
  endfunction

  // Tap events seen at a phase in ring periods. Even events are rising taps
  // and odd ones falling taps, which arrive the given offset late.
  function automatic longint seen_events(input real phase, input real offset_lsb);
    real    events;
    longint last;
    events = 30.0 * phase;
    last = longint'($floor(events));
    if (last[0] && events - last < offset_lsb)
      return last - 1;
    if (!last[0] && events - last >= 1.0 + offset_lsb)
      return last + 1;
    return last;
  endfunction

  function automatic logic [2:0] gray(input longint count);
    logic [2:0] binary;
    binary = count[2:0];
    return binary ^ (binary >> 1);
  endfunction

  // T5 rises at event 20 of a period, where the flag copies the Gray parity
  function automatic logic flag(input longint events);
    longint cycles;
    cycles = events / 30;
    return ((events % 30) >= 20) ? cycles[0] : !cycles[0];
  endfunction

  task automatic read_knots;
    string path;
    string line;
    int    handle;
    int    count;
    real   x, fp, fn;
    if (!$value$plusargs("knots=%s", path))
      $fatal(1, "model: no +knots=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "model: cannot read the knots in %s", path);
    count = 0;
    while (!$feof(handle)) begin
      line = "";
      void'($fgets(line, handle));
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
        continue;
      if ($sscanf(line, "%f %f %f", x, fp, fn) != 3)
        $fatal(1, "model: %s: a knot needs level, ring P and ring N: %s", path, line);
      if (count == KNOTS)
        $fatal(1, "model: %s holds more than %0d knots", path, KNOTS);
      level[count] = x;
      tuning_p[count] = fp;
      tuning_n[count] = fn;
      count++;
    end
    $fclose(handle);
    if (count != KNOTS)
      $fatal(1, "model: %s holds %0d knots, the model needs %0d", path, count, KNOTS);
    for (int k = 1; k < KNOTS; k++)
      if (level[k] <= level[k - 1])
        $fatal(1, "model: knot levels in %s must rise", path);
  endtask

  initial begin
    read_knots();
    prepare_cubics();
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("offset=%f", offset));
    void'($value$plusargs("step_samples=%d", step_samples));
    void'($value$plusargs("aperture_offset_lsb=%f", aperture_offset_lsb));
    void'($value$plusargs("aperture_fast_mhz=%f", aperture_fast_mhz));
    void'($value$plusargs("aperture_slow_lsb=%f", aperture_slow_lsb));
    void'($value$plusargs("aperture_slow_mhz=%f", aperture_slow_mhz));
    if (aperture_offset_lsb <= -1.0 || aperture_offset_lsb >= 1.0)
      $fatal(1, "model: an aperture offset of %f LSB would reorder the taps", aperture_offset_lsb);
    if (aperture_slow_lsb <= -1.0 || aperture_slow_lsb >= 1.0)
      $fatal(1, "model: an aperture offset of %f LSB would reorder the taps", aperture_slow_lsb);
    if (aperture_slow_mhz > 0.0 && aperture_fast_mhz <= aperture_slow_mhz)
      $fatal(1, "model: the aperture's fast ring (%f MHz) must be faster than its slow one (%f MHz)",
             aperture_fast_mhz, aperture_slow_mhz);
    void'($value$plusargs("input_noise_uv=%f", input_noise_uv));
    void'($value$plusargs("period_jitter_fs=%f", period_jitter_fs));
    void'($value$plusargs("seed=%d", seed_input));
    void'($value$plusargs("phase_p=%f", phase_p));
    void'($value$plusargs("phase_n=%f", phase_n));
    seed_p = seed_input + 1;
    seed_n = seed_input + 2;
  end

  // Midpoint steps from the last sample to this one. The noise terms are
  // added once a sample, as the integral of white noise over the sample: the
  // transconductor's noise through the local tuning slope, with S / 2 * Ts in
  // V^2 s^2, and jitter as a random walk of sigma_T^2 per period.
  task automatic integrate(input real now);
    int  steps;
    real dt;
    real v;
    real u0, u1, u2;
    real slope_p, slope_n;
    real f_p, f_n;
    real rotate_cos, rotate_sin, sine, cosine, next;
    real noise_integral;
    steps = int'($ceil((now - last_time) / SAMPLE_PERIOD * STEPS_PER_SAMPLE - 1.0e-6));
    if (steps < 1)
      steps = 1;
    dt = (now - last_time) / steps;
    rotate_cos = $cos(TWO_PI * frequency * dt * 1.0e-9);
    rotate_sin = $sin(TWO_PI * frequency * dt * 1.0e-9);
    sine = $sin(TWO_PI * frequency * (last_time + 0.5 * dt) * 1.0e-9);
    cosine = $cos(TWO_PI * frequency * (last_time + 0.5 * dt) * 1.0e-9);
    for (int step = 0; step < steps; step++) begin
      if (step_samples > 0)
        v = source(last_time + (step + 0.5) * dt);
      else
        v = offset + amplitude * sine;
      while (segment < KNOTS - 2 && v >= level[segment + 1])
        segment++;
      while (segment > 0 && v < level[segment])
        segment--;
      u0 = v - node[segment][0];
      u1 = v - node[segment][1];
      u2 = v - node[segment][2];
      f_p = newton_p[segment][0] + u0 * (newton_p[segment][1] + u1 * (newton_p[segment][2] + u2 * newton_p[segment][3]));
      f_n = newton_n[segment][0] + u0 * (newton_n[segment][1] + u1 * (newton_n[segment][2] + u2 * newton_n[segment][3]));
      phase_p += f_p * dt * 1.0e-3;
      phase_n += f_n * dt * 1.0e-3;
      next = sine * rotate_cos + cosine * rotate_sin;
      cosine = cosine * rotate_cos - sine * rotate_sin;
      sine = next;
    end

    v = source(0.5 * (now + last_time));
    if (input_noise_uv > 0.0) begin
      noise_integral = $dist_normal(seed_input, 0, 1000000) * 1.0e-6
                       * $sqrt((input_noise_uv * 1.0e-6) ** 2 / (BAND_HIGH - BAND_LOW) / 2.0 * (now - last_time) * 1.0e-9);
      slope_p = (tuning(v + 1.0e-3, 1'b0) - tuning(v - 1.0e-3, 1'b0)) / 2.0e-3;
      slope_n = (tuning(v + 1.0e-3, 1'b1) - tuning(v - 1.0e-3, 1'b1)) / 2.0e-3;
      phase_p += slope_p * 1.0e6 * noise_integral;
      phase_n += slope_n * 1.0e6 * noise_integral;
    end
    if (period_jitter_fs > 0.0) begin
      f_p = tuning(v, 1'b0) * 1.0e6;
      f_n = tuning(v, 1'b1) * 1.0e6;
      phase_p += f_p * period_jitter_fs * 1.0e-15 * $sqrt(f_p * (now - last_time) * 1.0e-9)
                 * $dist_normal(seed_p, 0, 1000000) * 1.0e-6;
      phase_n += f_n * period_jitter_fs * 1.0e-15 * $sqrt(f_n * (now - last_time) * 1.0e-9)
                 * $dist_normal(seed_n, 0, 1000000) * 1.0e-6;
    end
    last_time = now;
  endtask

  // tuning of one ring in MHz at a differential input in V
  function automatic real tuning(input real v, input logic ring_n);
    int  i;
    real u0, u1, u2;
    i = 0;
    while (i < KNOTS - 2 && v >= level[i + 1])
      i++;
    u0 = v - node[i][0];
    u1 = v - node[i][1];
    u2 = v - node[i][2];
    if (ring_n)
      return newton_n[i][0] + u0 * (newton_n[i][1] + u1 * (newton_n[i][2] + u2 * newton_n[i][3]));
    return newton_p[i][0] + u0 * (newton_p[i][1] + u1 * (newton_p[i][2] + u2 * newton_p[i][3]));
  endfunction

  // samplers and the counters' sample flops
  always @(posedge clk) begin
    integrate($realtime);
    events_p = seen_events(phase_p, aperture_at(tuning(source($realtime), 1'b0)));
    events_n = seen_events(phase_n, aperture_at(tuning(source($realtime), 1'b1)));
    if (en != en_seen) begin
      en_seen = en;
      en_cycle_p = events_p / 30;
      en_cycle_n = events_n / 30;
    end
    ph_p  <= taps(events_p);
    ph_n  <= taps(events_n);
    gs_p  <= gray(events_p / 30);
    gs_n  <= gray(events_n / 30);
    hs_p  <= flag(events_p);
    hs_n  <= flag(events_n);
    ch_p  <= 9'((events_p / 30) >> 3);
    ch_n  <= 9'((events_n / 30) >> 3);
    ens_p <= (events_p / 30 - en_cycle_p >= 2) ? en_seen : !en_seen;
    ens_n <= (events_n / 30 - en_cycle_n >= 2) ? en_seen : !en_seen;
  end

endmodule


// The model's rings in front of the logic itself, in normal mode.
module catro_model (
  input  logic       clk,
  input  logic       rst_b,
  output logic [7:0] dout,
  output logic       err
);

  logic [14:0] ph_p, ph_n;
  logic [2:0]  gs_p, gs_n;
  logic        hs_p, hs_n, ens_p, ens_n;
  logic [11:3] ch_p, ch_n;
  logic        en, clr_b, scan_out, scan_valid, garbled, word_valid;
  logic [4:0]  phase_p, phase_n;
  logic [7:0]  adv_p, adv_n;
  logic [11:0] word_p, word_n;

  catro_model_rings rings (
    .clk, .en, .ph_p, .ph_n, .gs_p, .gs_n, .hs_p, .hs_n, .ens_p, .ens_n, .ch_p, .ch_n
  );

  catro_logic logic_core (
    .clk, .rst_b, .test(1'b0), .win_long(1'b0), .ph_p, .ph_n, .gs_p, .hs_p, .gs_n, .hs_n,
    .ens_p, .ens_n, .ch_p, .ch_n, .dout, .err, .scan_out, .scan_valid, .en, .clr_b,
    .phase_p, .phase_n, .garbled, .adv_p, .adv_n, .word_p, .word_n, .word_valid
  );

endmodule
