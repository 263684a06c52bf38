Design review
=============

The architecture was reviewed before design work by reviewers who had no part
in it and were given only the specification and the plan (findings 1 to 8).
After the first cut, the plan's changes (tuning linearity, the ring's own
configuration, the bench budget) were reviewed again by a reviewer who had no
part in them and was given the specification, the plan, the ring's locked
limits and the first cut's knots and CPU times (findings 9 to 13). The first
cut's own knots gave finding 14. After the first whole run on the drawn ring
(commit d017886), the rewritten tuning-linearity plan was reviewed by one
reviewer who had no part in it and was given the specification, the plan, this
record, the transconductor and ring netlists, the ring-alone curves and the
run's knots (findings 15 to 19). Findings 20 and 21 come from reading the
converter's own runs and benches (commit 2966823). Findings 22 to 24 come
from the model bench run at points between and beside the three corners on
commit c96c3e4, and findings 25 to 33 from one reviewer who had no part in
the operating-range plan and was given the specification, the plan, this
record, the transconductor and ring netlists and the signoff configurations.
Each finding below was shown with a
concrete failing case. The table gives the case, its severity,
the fix that the design carries, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A half-cycle flag whose polarity was learned from samples with p from 5
       to 10 learns it inverted, because the count path (second driver, clock
       gate, clock-to-output, setup) is 6.5 LSB at tt and 13 LSB at ss at the
       fastest ring. Every sample with p below 15 is then 30 LSB off, and each
       freeze or reset sets the relation at random.
     - serious
     - HF copies the Gray parity on the rising edge of tap 5 (phase 20). The
       count is stale when p is below 17 and the parity of GS equals HS. The
       clock gate left the count path for a synchronous enable.
     - Exhaustive phase-join test in the logic bench. The dc bench at +350 mV
       at ss_1v62_m40c (conversion row).
   * - 2
     - The test word was read 4 clocks after EN fell. At 60 MHz the last
       counted edge comes 33 ns later and the ripple carry settles near 41 ns,
       so the word is off by 8 or up to 256 counts.
     - serious
     - The controller waits until ENS, synchronized to CLK, is low again and
       then two more clocks before it reads. The counter is cleared while
       frozen.
     - testmode bench at -400 mV (ring P at its lowest frequency) at every
       corner, ss_1v62_m40c included. Controller test in the logic bench
       against a ring model down to 50 MHz.
   * - 3
     - The testmode run (830 ns) was shorter than its own sequence, and lacked
       the flops that sample the Gray bits. The dc and sine runs (215 ns)
       could not hold 33 samples, the latency and any settling.
     - serious
     - The counter cell holds its own sample flops. testmode runs 950 ns and
       takes the word from the logic's register (1000 ns since the ring
       was drawn). dc runs 256 ns and sine 250 ns, with the rings started
       from an initial condition and 20 ns of settling.
     - dc, sine and testmode print every figure at every corner.
   * - 4
     - One dc command per corner exceeded signoff's 30-minute limit for a run
       and set a critical path near 62 minutes.
     - serious
     - dc runs up to five ngspice at once. dc and testmode set their own
       minutes. Each bench uses the largest step that keeps its figures
       within a tenth of their margin of a 5 ps run.
     - CPU time of each bench, printed by CI.
   * - 5
     - A phase_error reference taken at the sampler's CLK port puts the local
       clock buffer (0.23 ns at tt) into the figure, 1.6 to 1.9 LSB at
       360 MHz before any bubble.
     - moderate
     - The reference counts buffered-tap crossings since the last rising
       crossing of T0, at the instant the flops' own clock pins cross
       mid-supply.
     - Known-answer unit test of the reference on a synthetic ring, with the
       clock instant moved one LSB each way.
   * - 6
     - Thermal noise was budgeted at -72 dB, but the tail sinks and PMOS
       mirrors give about -60 dB at 40 uA per side.
     - moderate
     - The budget carries -60 dB. The model adds the transconductor's
       input-referred noise from a .noise run at each corner, labelled as an
       estimate.
     - The model bench (not built yet, listed as open).
   * - 7
     - The 60-minute target for the signoff run could not hold against the
       plan's own 520 CPU minutes.
     - moderate
     - The target is 80 minutes on 8 cores, inside CI's 120.
     - Wall time of each CI run, printed by CI.
   * - 8
     - The start-up bench simulated 100 ns against a 100 ns limit, so a late
       start could not be told from a missing one.
     - moderate
     - startup simulates 150 ns.
     - ring_startup row at every corner.
   * - 9
     - The plan described the flag as copied on T5 with only the count delay
       limited. HF's own delay is close to the count's, and a flag still old
       at the next rising edge of T0 gives no correction, so the flag must
       land within 8 LSB. At ss_1v62_m40c (1.24 ns) that holds only up to
       about 215 MHz, while the first-cut ring reaches 298 MHz there.
     - serious
     - The counter's sample flops take GS and HS on a copy of CLK delayed by
       a replica of the count path (the sampler's clock buffer, a toggling
       flop and an XOR), so the stale window of the count is 0 to 6 LSB and
       the flag lands -1 to 6 LSB after T5. The phase join adds one when p
       is below 17 and the parities are equal, and subtracts one when p is
       at least 28 and they differ. Both windows grow with the ring's top
       frequency.
     - count_window and flag_window rows of the counter bench at every
       corner, with stand-in taps at or above the fastest ring of the corner
       (350 MHz at ss_1v62_m40c, 450 MHz elsewhere). Exhaustive phase-join
       test over the windows. The dc bench at +350 mV at ss_1v62_m40c.
   * - 10
     - With the model bench, dc at 32 samples, the flow and four faults added
       to the first cut's 513 CPU minutes, the plan came to about 980 CPU
       minutes, near 116 minutes of wall time, before extraction. A fault
       aimed at dc or testmode would take the run past CI's 120 minutes.
     - serious
     - The rings start from an initial condition wherever start-up is not
       the subject, the reset is released at 10 ns and the runs settle for
       20 ns, each fault is aimed at the cheapest row that catches it, and
       each step is checked against a finer one.
     - Wall time and each bench's CPU time, printed by CI on every run.
   * - 11
     - The ring-alone start-up row was to run at the least current that the
       transconductor delivers at any corner (about 6 to 7.5 uA, ring P at
       -400 mV at ss). At ff the same current gives 13 to 22 MHz or no
       oscillation at all, so the row would fail at ff for a current the
       ring never sees there.
     - serious
     - The row runs at a current no higher than the least that the
       transconductor delivers at that corner, read from that corner's span
       run and recorded beside the bench.
     - ring_startup_alone at every corner in the ring's own configuration.
   * - 12
     - Every CI run measures ring N's knots as the exact mirror of ring P's,
       so the model's second harmonic is zero and the -56 dBc budget line
       has no check. A 2% mismatch of the rings' slopes gives -56 dBc at tt
       with the first cut's curvature, and 5% gives -48 dBc.
     - moderate
     - ``make mismatch-sndr`` runs the model on both rings' own knots from the
       8 fixed-seed mismatch samples at typical, outside CI.
     - That target's recorded result in the datasheet (with the model, not
       built yet and listed as open).
   * - 13
     - The plan called ff nearly free of third harmonic on three sparse
       ring-alone points, but the first cut's ff knots give -43 dBc at
       -6 dBFS, and cubics through other sets of the same points give -42 to
       -71 dBc.
     - moderate
     - ff binds as much as ss. The ring alone is swept in steps of 2 to 5 uA
       at every corner before the current ranges are chosen.
     - tuning_hd3 and tuning_hd5 rows of dc at every corner. The ring curve
       bench of the ring's own configuration.
   * - 14
     - The first cut's differential tuning fP - fN gave a third harmonic of
       -38 dBc at -6 dBFS at tt_1v80_27c (-36 dBc at ss_1v62_m40c, -43 dBc
       at ff_1v98_85c) on the knots of its signoff run (commit ce1cec2),
       against a -52 dBc budget, which alone would sink the SNDR row.
     - serious
     - A faster ring with each corner's current range on the straight part
       of its own curve (see the design notes).
     - tuning_hd3 and tuning_hd5 rows of dc at every corner.
   * - 15
     - The composition of ring and transconductor assumed a linear pair. The
       pair compresses by itself to -49.8 dBc at ff_1v98_85c, with the same
       sign as the ring's curvature there, so the candidate centre and slope
       (c = 93 uA, k = 0.7) gives -45.7 dBc instead of -53.5, and no centre
       or slope that keeps span, top and bottom does better than about
       -48 dBc.
     - serious
     - The composition keeps the pair's measured shape. The pair must
       compress less at ff, and the ff ring-current slope must fall 20 to
       40% against ss's.
     - tuning_hd3 and the model's sndr at every corner, and the composed
       figures of every attempt in the design notes (Straight tuning at the
       fast corner).
   * - 16
     - A linear transconductor removes the cancellation that tt and ss rely
       on. At today's centre and slope tt would fall from -54.4 to
       -48.2 dBc, about a decibel from the SNDR row.
     - serious
     - The pair keeps about today's compression at tt and ss and loses it
       at ff.
     - tuning_hd3 at tt and ss, and sndr_stretch at tt.
   * - 17
     - A branch keyed to the supply or the temperature does not find the
       fast corner. At fast silicon, 1.62 V and 85 C the pair is as curved
       as at ff while such a branch is off, and the bottom falls to 37 to
       56 MHz. On slow silicon at 1.98 V a swing cut sized for ff takes the
       ss span to 130 to 160 MHz.
     - serious
     - The design carries a key that follows the supply less both
       thresholds (the floor diode's current against a share of IREF), not
       tails that follow the resistor. It is on only where that quantity is
       high, which finds ff_1v98_85c but also heat on typical and slow
       silicon at 1.98 V (finding 22). Every attempt is composed at
       ff_1v62_85c, ss_1v98_m40c and the ss low-RC crossing as well as the
       three corners, and now over the whole grid.
     - The composed figures of every attempt in the design notes,
       ``make crossings`` (doc/crossings.rst) and ``make pvt``
       (doc/pvt.rst).
   * - 18
     - A larger degeneration that cuts the ff swing to k = 0.6 raises the
       transconductor's input-referred noise at ff from 169 to about
       280 uV (-54.1 dB at -6 dBFS), onto the thermal budget line.
     - moderate
     - Every attempt carries the input-referred noise beside its harmonic.
     - The model bench's noise estimate and sndr at every corner.
   * - 19
     - The supply sensitivity was to be recorded at zero input only. A
       common change of the floor current moves the output at full scale
       through the rings' curvature (about 0.5 LSB for 1 uA at tt with
       +400 mV), and a branch that diverts signal current with the supply
       moves the gain. Neither shows at zero input.
     - moderate
     - The code's shift with the supply is recorded at zero and at both
       full-scale inputs, at each corner and on the mismatch samples.
     - ``make supply`` and its recorded result in the datasheet.
   * - 20
     - The converter resolved about 15 of the 30 phases. In every dc and
       sine run 80 to 100% of the encoded phases were even, because the
       buffered taps' crossings came in pairs (36 and 162 ps apart in turn
       at tt, 59 and 252 ps at ss), each falling tap about 0.6 LSB late,
       with the flops' setup for a rising and a falling D on top. On a
       straight tuning this costs 3 to 6 dB of the quantization limit, and
       neither the model nor the phase_error reference could show it.
     - serious
     - The tap buffers are sized so that rising and falling taps reach the
       flops' aperture together at every corner. The offset is measured at
       the fastest ring of each corner, held by a row and given to the
       model.
     - The aperture_offset row of the model bench at every corner, and the
       share of odd phases printed by dc and sine.
   * - 21
     - A 15-stage ring can settle in its third mode, at three times the
       frequency, and both start-up benches took any steady period as a
       start.
     - moderate
     - Both start-up benches print the ring's mode from its steady
       oscillation (the delay from T0 to T2 against the period) and hold
       it to the fundamental.
     - The start-up mode rows of both configurations at every corner, and a
       third-mode waveform whose figure fails that row in the unit tests.
   * - 22
     - The rows held at the three CI corners only. At tt_1v80_85c the least
       ring current rose from 19 to 33 uA and the slow ring's low end from
       71 to 121 MHz, both rings left their expansive low end, and the
       knots' third harmonic was -43.2 dBc (SNDR 42.9 dB). At 1.98 V and
       85 C the fast-corner key turned on for slow and typical silicon and
       took the span to 159 and 187 MHz.
     - serious
     - Every row is held on a grid of 45 points of the range, and three of
       its worst points form a CI configuration. Ways that do not lean on
       elements that follow heat are screened on the composition.
     - ``make pvt`` (doc/pvt.rst, table in the datasheet), the rows of
       signoff/range.toml, and the attempts' grid figures in the design
       notes.
   * - 23
     - Cold, the floor vanishes. At tt_1v80_m40c the slow ring fell to
       54.9 MHz, fast silicon with low resistors to 46.7 MHz at 1.98 V and
       -40 C, and at 1.62 V its slow ring stopped at -0.4 V, so the knots
       could not be measured.
     - serious
     - The lowest frequency is held at every grid point, the cold points
       with low resistors included, and a stopped ring is a failed point
       with its reason.
     - The lowest frequency of ``make pvt`` at every point, and the span
       rows of signoff/range.toml.
   * - 24
     - The tap buffers' balance of rising against falling taps is one of
       pfet against nfet strength. At fs and sf (1.8 V, 27 C) the aperture
       offset was -0.44 and +0.57 LSB, outside the 0.3 LSB that keeps every
       phase at least 0.7 LSB wide.
     - moderate
     - The offset is held at sf and fs as well as at the three corners.
     - The aperture columns of ``make pvt`` at the six skewed points.
   * - 25
     - A key and floor taken from IREF alone break the ss span or the ff
       top. A fixed key of the 24 uA that it carries at ff is on at ss too
       and takes the span from 210 to about 110 MHz, and a fixed floor lifts
       the ff top past 453 MHz.
     - serious
     - No way rests on IREF alone. Every way is screened first on the ss
       span and the ff top.
     - The composition over the grid for every attempt in the design notes.
   * - 26
     - Tails well above the signal current cannot keep the ss range. Cutting
       the pair's compression from -49.8 to -60 dBc needs a modulation depth
       of about 0.42 against today's 0.76, which leaves ss near 130 MHz of
       span unless a fixed sink takes about 53 uA off each ring input, whose
       noise enters ICTL and which adds about 0.16 mA.
     - serious
     - The straight-half way is a V-to-I linearised by local feedback with
       its stability as a row, and every attempt carries its noise and
       added current beside its harmonics.
     - The composition's noise and current columns in the design notes, the
       model bench's noise estimate and supply_current.
   * - 27
     - A replica ring that sets only the common current moves the centre and
       leaves the swing. Holding tt's centre at 230 MHz leaves the slow ring
       about 9 uA (about 30 MHz) at full scale.
     - serious
     - A ring-referenced bias must scale centre and swing together, and is
       screened with its loop closed on the ss span and the tt lowest
       frequency.
     - The replica's composition record in the design notes.
   * - 28
     - A replica started in its third mode locks the rings at about a third
       of their current, and the start-up rows, which judge only the two
       converter rings, would not see it.
     - serious
     - A replica brings start-up, mode and centre-frequency rows in both
       start-up benches with a three-wave start that must fail them.
     - Not built: no replica was chosen, so these rows do not exist yet
       and the finding stands against any later replica.
   * - 29
     - A full-size replica of the ring cell draws about 0.28 mA against the
       0.22 mA left under the 1.5 mA limit.
     - serious
     - A replica is drawn at a stated fraction of the ring and counted in
       the supply current.
     - The replica's added current in its composition record; not built.
   * - 30
     - The sf and fs offsets lay 1.01 LSB apart, wider than the 0.6 LSB
       window, and a threshold shift on a starved edge is the same in LSB at
       any speed while buffer and setup differences grow with it, so an
       offset cancelled at the fastest ring can stay near 0.46 LSB at the
       slowest, which the bench (ring P at +0.4 V only) could not see.
     - moderate
     - The model bench measures the offset at the fastest and the slowest
       ring of a point and prints the ring's own alternation, the tap
       buffers and the flops' setup apart, and the model takes the offset
       at each ring speed.
     - The aperture rows at both ends in signoff/range.toml, the aperture
       columns of ``make pvt``, and the known-answer tests of the parts.
   * - 31
     - The knots' 35 ns windows and the span bench's single period gave two
       rising edges of T0 only above about 57 MHz, so whether a slow ring
       gave a figure depended on its phase.
     - moderate
     - The knots and the span bench take each ring's frequency from all 30
       tap crossings in their window, and a ring that stops is a failed
       point with its reason.
     - Known-answer tests at 30 MHz of the knots and of the span bench, and
       the lowest frequency of ``make pvt`` at its cold points.
   * - 32
     - The range configuration cost more than planned and had no row for
       the highest frequency, which sits near 453 MHz once the span is met
       at the hot points.
     - moderate
     - signoff/range.toml holds three points with a highest-frequency row
       beside SNDR, span, lowest frequency and aperture, and its time is
       printed with each CI run.
     - signoff/range.toml's rows and the CPU time that CI prints.
   * - 33
     - The grid missed high resistors where the key turns on (typical
       silicon at 85 C) and low resistors at the cold points where the
       floor vanishes.
     - moderate
     - The grid adds low resistors and capacitors at every cold point of
       slow and typical silicon and high ones at every hot point of typical
       and fast silicon.
     - ``make pvt`` at those 12 points, and the grid test of the unit
       tests.
   * - 34
     - Start-up was claimed for every input but measured at zero input; at
       full scale the slower ring starts after 100 ns at ss_1v62_m40c.
     - minor
     - Datasheet and README name the input and the miss.
     - None; startup runs at zero input.
