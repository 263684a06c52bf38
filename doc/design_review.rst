Design review
=============

The architecture was reviewed before design work by reviewers who had no part
in it and were given only the specification and the plan (findings 1 to 8).
After the first cut, the plan's changes (tuning linearity, the ring's own
configuration, the bench budget) were reviewed again by a reviewer who had no
part in them and was given the specification, the plan, the ring's locked
limits and the first cut's knots and CPU times (findings 9 to 13). The first
cut's own knots gave the last finding. Each finding below was shown with a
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
