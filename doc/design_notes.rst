Design notes
============

Failures met while the first cut was built, each with its cause and fix.

Converter runs slowed by XSPICE
-------------------------------

The first whole-converter run took 9.2 s of analysis for each simulated
nanosecond at a 10 ps step, 2.6 times the expected 3.5 s. ngspice lowers the
transient tolerance trtol from 7 to 1 whenever an XSPICE A device is present,
and here the only A devices are the logic in d_cosim and its bridges, so the
converter decks set ``.options xtrtol=7``. A run with trtol at 7 (without the
logic) took 7.9 s per nanosecond, so this gained about 15%. The larger part
came from the step: 20 ps took 3.1 s per nanosecond, with the same code and
phase errors as a 5 ps run (the check is recorded in the deck). These runs
were made by hand, outside signoff.

Stale windows below zero in the first counter
---------------------------------------------

The first counter sampled its Gray bits on a clock delayed by a replica of the
count path (the sampler's kind of clock buffer, a toggling flop and an XOR).
The replica came out about as long as the second driver plus the Gray flop, so
the count window was -0.11 to 0.65 LSB at tt and the flag window -1.34 to
-0.98 LSB, and a sample could see a count that ran ahead of its taps. The flag
path is also about 100 ps faster than the count path, because TF drives one
clock pin and TC five. One buf_1 was placed on each Gray bit and two on HF
ahead of their sample flops, which moves both windows inside their rows.

Ring too slow at ss with narrow starving devices
------------------------------------------------

With the first starving devices the ring at high ICTL went into the region
where the switches, not the starving current, set the edge rate, and ring
frequency at ss stopped near 250 MHz. Wider starving devices and lvt switches
raised the ss frequency at 70 uA from 237 to 282 MHz.

Ring crawls at ff with low ICTL
-------------------------------

At 1.98 V and 85 C the lvt switches conduct together on the slow edges of a
ring starved at about 10 uA, so the starving current passes through both
switches instead of charging the node, and the slow ring falls below 55 MHz.
Standard-Vt switches cure ff but cap the ss ring near 237 MHz at 70 uA. The
degeneration resistor is high at ss and low at ff, which shrinks the swing at
ss and deepens it at ff, the wrong way for both rows.

Tail headroom
-------------

The tail sinks first had 42 mV over their saturation voltage at ss_1v62_m40c
with an input side at 0.7 V. Tails of 27/0.5 raised that to 55 mV.

d_cosim ports wider than 32 bits
--------------------------------

A wrapper with one 62-bit input port and one 65-bit output port made ngspice
spin with no output. The Icarus bridge of d_cosim packs each Verilog port into
one 32-bit word and takes the ports in declaration order, inputs first. The
wrapper splits the buses into ascending ports of at most 32 bits, so that an
instance lists bit 0 first. d_cosim also delays its outputs by 1 ns unless the
model sets ``delay``.

Kit cells missing from a command bench
--------------------------------------

signoff gives a command bench the kit cells of its listed blocks only. The dc
command failed on the clock root (clkbuf_8) and the logic's output buffers
(buf_2), which the core and the bench use around the blocks. The command now
adds the missing cells from the kit's own cell netlists.

Signoff run over its time
-------------------------

Measured on this machine with eight runs at once, a whole-converter run cost
about 5.7 s of CPU for each simulated nanosecond at a 20 ps step, against
3.1 s with four runs at once, because the eight hardware threads share their
cores and memory. At that rate the planned benches (five 270 ns dc runs at
each corner, three 950 ns testmode runs, eight 270 ns bubbles runs) came to
about 100 minutes on 8 cores, over the 80-minute target. The dc levels and the
bubbles samples therefore run 200 ns, which holds 40 ns of settling and 21
samples with their 3-clock latency, and the span and startup benches use the
step that their own checks allow. The model-agreement row needs 32 samples at
each level and will need the longer dc run back (it stands in the pending
list with the model).

Knots window too short for a slow ring
--------------------------------------

The first knots run held each level for 30 ns and timed T0 over the last
15 ns, which holds less than one period of a 60 MHz ring. Each level is now
held 50 ns and timed over the last 35 ns, two periods at 60 MHz.

Colliding waveform tables in dc
-------------------------------

The five levels of the first dc command all wrote converter.txt in one
folder. Each level now writes a table of its own name.

Zero-input frequency above its budget
-------------------------------------

The ring's frequency bends over at high current, so the zero-input frequency
sits well above the middle of the range: 305 MHz at tt and 346 MHz at ff
against a budget of 200 to 260 MHz, with the highest frequency 431 MHz at ff,
close to the 453 MHz that 85 LSB a sample allow. No row binds these figures,
and a more linear ring is left for the next pass.

Sine run timed out under load
-----------------------------

In the first whole signoff run the sine run was stopped at its 45-minute
limit, because with every core busy a run gets about half a hardware thread
and the 270 ns run needs about 26 minutes of CPU. The limits are now set from
the CPU time of each run with a factor of two or more.

Main command printed no code
----------------------------

``make sim`` ran the sine bench for 17 minutes and then stopped with a
KeyError on ``clkl_p``, because catro/codes.py read the waveform table
without the short names that catro/converter.py gives the probed nets. The
script now maps the names the same way and fails with the names of any
missing column. Its test runs it on a small table under the converter deck's
own column names.

Runs that waited for the rings
------------------------------

The first converter runs started the rings from the operating point, where
every stage sits near mid-supply, and released the reset at 20 ns, so dc,
sine and bubbles discarded their first 40 ns and span let each input level
settle for 20 ns. The rings now start from alternate levels on their nodes
(``.ic``), the reset is released at 10 ns, and the runs discard 20 ns. A dc
level then holds 33 samples in 256 ns, against 21 samples in 200 ns before,
bubbles runs 150 ns instead of 200 ns, and span runs 45, 45 and 25 ns instead
of 65, 65 and 35 ns. The old 20 ns of settling was too short for the slow
ring at full scale: span read 71.6 MHz at tt_1v80_27c, while the new start
reads 73.2 MHz, and the bubbles run, which averages over 130 ns, reads
73.0 MHz for the same current.

The start-up bench keeps its supply ramp and no initial condition, because
start-up is its subject. Its taps are now loaded with kit MiM capacitors equal
to a sampler's D pin and its counter clocks with their pin load, as in the
testmode bench, instead of the samplers themselves. At tt_1v80_27c start-up
read 25.3 ns against 25.6 ns with the samplers, and the run took 32 s of
analysis against about 730 s.

A looser tolerance gained nothing
---------------------------------

The bubbles run at tt_1v80_27c was repeated with reltol at 3e-3 instead of
the default 1e-3. It took 38,844 Newton iterations against 40,050, with the
same figures, and no less time, because the 20 ps maximum step and not the
tolerance sets the number of time points. The default was kept.

Compressive tuning curve
------------------------

The first cut's differential tuning fP - fN had a third harmonic of -38 dBc
at -6 dBFS at tt_1v80_27c (-36 dBc at ss_1v62_m40c, -43 dBc at ff_1v98_85c)
on the knots of its signoff run, against the -52 dBc budget. A dc run of the
first cut at tt_1v80_27c with the present bench gave -37.95 dBc. The ring bends
over as its starving current approaches what its switches deliver, so the
third derivative of the ring's own curve, which sets the cubic term of
fP - fN, is large over the whole range. The attempts below were made on the
schematic with 1.5 fF of estimated wire on each ring node, with the ring alone
fed by a bench current (benches/ring_curve.sp) and the transconductor's DC
currents at the nine knots (benches/gm_dc.sp). Each harmonic figure composes
the two: fP and fN are read off the ring's curve at the knot currents, and
catro/tuning.py takes the harmonics of the difference at 200 mV peak. A range
is a pair of currents with at least 220 MHz of span and 75 MHz at the low end.

.. list-table:: Ring attempts, schematic, ring alone
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - v0
     - first cut: starving n 3/0.5, p 10/0.5, switches lvt n 0.42/0.15,
       p 0.84/0.35
     - best ranges: tt 11 to 52 uA at -47.4 dBc, ss 7.5 to 81 uA at
       -38.1 dBc, ff 19.5 to 61 uA. At ss and 100 uA the bias mirror is in
       triode and the starving devices leave saturation.
   * - v1, v2
     - starving n 8/0.5, p 24/0.5, switches twice (v1) and four times (v2)
     - ss -44.6 and -49.2 dBc. Four times the switches cut the gain to a
       third.
   * - v3, v4
     - svt pfet switch at l = 0.15 (1.68 and 2.52 um)
     - ss -49.9 dBc. The svt pfet at 0.15 um drives more per unit of load
       than the lvt pfet at its 0.35 um minimum. The upper mirror gave 0.73 to
       0.77 of ICTL at ss, moving with the current.
   * - v5, v7
     - starving devices 16/1 and 48/1
     - failed: 216 and 312 MHz at 4 uA at ss. Large starving drains switch the
       output by charge sharing and couple the ring into ICTL.
   * - v6, v8, v9
     - starving devices at l = 1 (n 8/1, p 24/1), larger switches
     - ss -53.7 to -57.9 dBc. At ff the curve is convex below about 55 uA,
       because the switches conduct together at low current.
   * - v10 to v14
     - starving n 10/1, p 32/1, switches n lvt 1.68/0.15, p svt 4.2 to
       5.04/0.15, tap buffer input pfet 0.42 um
     - v13: tt 14.5 to 46 uA at -70.3 dBc, ss 28.5 to 102 uA at -59.1 dBc,
       ff 25 to 63 uA at -58.2 dBc. An svt nfet switch (v11) did not remove
       the convex ff low end.
   * - v13 start-up
     - the ring alone from a supply ramp at 6 to 12 uA
     - failed at every corner: the 15 starving pfets put about 4 pF on the
       pfet bias node, which NBIAS pulls down with half of ICTL.
   * - v15 to v20
     - smaller bias area, lvt starving pfets
     - v18 (lvt starving pfet 16/1): -63.5 to -71.6 dBc, but about
       4.4 MHz/uA, so each ring needs about 100 uA, and it still did not
       start at 8 uA. The others lost the ss range.

.. list-table:: Transconductor attempts, schematic
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - first cut
     - tails 27/0.5 at 45 uA, pair lvt 24/0.5, res_high_po 0.69 x 10.5,
       floor current from two diodes and a resistor
     - 10.7 to 94.4 uA at tt. Noise 243, 273 and 227 uV at tt, ss and ff,
       of which the rings' bias diodes give 148 uV each (flicker) and the
       tails 74 uV each.
   * - v1
     - mirror ratio 1.5
     - 370 uV, because every input-referred term scales as 1 over the current
       span. Dropped.
   * - v2 to v5
     - floor branch removed, tails l = 1, pair 48/0.5, loads and mirrors
       40/1
     - tail flicker down to 40 uV each. A 10/1 ring bias diode cuts its
       flicker from 148 to 98 uV at the same span.
   * - round-1 final
     - tails 93/1 at 51 uA, res_high_po 0.69 x 20.5
     - with the v13 ring: -51.9, -65.5 and -36.9 dBc at tt, ss and ff, ss
       span 194 MHz, ff lowest frequency 62 MHz and highest 451 MHz. Noise
       248, 273 and 224 uV. No current range set by IREF and a poly resistor
       fits every corner of that ring, because its gain is about 6 MHz/uA
       at tt and 3.5 MHz/uA at ss.

Ring slower once drawn
----------------------

The drawn ring's extraction gives 5.4 to 5.8 fF of wiring on each ring node,
against the 1.5 fF that the schematic estimated, 2.3 to 2.4 fF on each tap
and about 1 fF on TC, TF and the stubs. The stages are interleaved, so every
ring node crosses two stage pitches on met2 and then drops 9 um to its tap
buffer. With the first cut's sizes, ring P at +0.4 V at tt_1v80_27c fell from
371 MHz on the schematic to about 211 MHz extracted, and the slow ring did
not complete two periods in 35 ns, so the first cut misses its span and
lowest-frequency rows once drawn.

Attempts on the drawn ring
--------------------------

Every attempt below was drawn with layout/ring.py, extracted and simulated
through signoff, ring alone (curve) or with the transconductor (span).

.. list-table:: Attempts on the extracted ring
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - a0
     - first cut, extracted, with the first cut's transconductor
     - span 171, 129 and 187 MHz and lowest frequency 40, 34 and 62 MHz at
       tt, ss and ff. Both rows missed at every corner but ff's lowest
       frequency. The low end gains only 2.2 to 2.5 MHz/uA.
   * - c1 to c8
     - first-cut topology with svt pfet switches of 2.52 to 3.78 um, starving
       pfet 20/0.5
     - best (c4) 222 MHz at 110 uA at ss, with a node wiring of 6.5 fF.
       Larger switches add more load than drive. With an ideal
       transconductor only 19 to 183 uA meets span and lowest frequency at
       ss, at -40 dBc.
   * - a1
     - round-1 ring (v13), extracted
     - about half the schematic's speed (tt 115 MHz at 40 uA): the large
       switches cost more in gate and Miller load than they give in drive
       once the wiring is real. Rows reordered in the layout so that the
       ring node no longer crosses the starving pfet row.
   * - a2
     - v13 with half the switches, bias branch at the full ICTL
     - speed back (tt 318 MHz at 60 uA). Alone at each corner's own best
       range: tt -48.9, ss -47.4, ff -67.2 dBc. Gain at the low end 3.4, 4.5
       and 6.5 MHz/uA at ss, tt and ff.
   * - a3
     - switches n lvt 1.26/0.15, p svt 3.78/0.15, with the round-1
       transconductor
     - tt span 221 MHz, fmin 106 MHz, -52.4 dBc; ss span 142 MHz (missed);
       ff fmin 57.7 MHz (missed), -36.8 dBc. The ring alone did not start
       at ss and ff at 20 uA, because the 15 starving pfets of 32/1 hold
       about 4 pF on the pfet bias node.
   * - b1 to b3
     - a3 with starving pfets of 32/0.5 (half the gate area on the pfet
       bias node) and the bias branch pulling that node down at 1.5 to 2
       times ICTL
     - the ring alone starts at the least transconductor current at every
       corner (ss 73 to 78 ns). 16/0.5 starting pfets (b1) started but left
       ss far too slow. The l = 0.5 ring runs at about 0.85 of a3's speed at
       tt and ss and 0.75 at ff, so the corners' gains are closer.
   * - g1 to g6
     - transconductor for b3: tails from IREF, the first cut's floor branch
       back (it lifts the ff range above the crowbar region and gives almost
       nothing at ss), 2:1 output mirrors to save supply, degeneration
       sized for 16 to 116 uA at ss
     - every span, lowest-frequency and start-up row met (g6, chosen). Third
       harmonic -54.5 and -57.5 dBc at tt and ss, -41.8 dBc at ff. A
       narrower pair moved the ff to ss span ratio only from 1.125 to 1.107
       and cut the ss tail margin to 50.6 mV.
   * - v1 to v8 (first-cut family)
     - first-cut stages on a layout with 2.35 fF on each ring node, wider
       starving devices, svt or lvt pfet switch
     - every row met with the lvt pfet switch, but -37.5 to -40.9 dBc at
       every corner, and at best -40.9 dBc at ss even with an ideal
       transconductor. The svt pfet switch straightened ss but ran ff past
       453 MHz near 70 uA. Not taken.

The chosen ring (b3 with the g6 transconductor) meets every span, lowest
frequency and start-up row on the extracted ring. ff binds the third
harmonic: its ring curve's slope peaks near 75 uA (3.8 MHz/uA) and falls to
3.1 MHz/uA at 30 uA and 2.6 MHz/uA at 140 uA, and the current span that ss
needs for its own span puts that cubic term inside the ff range. A degenerated
pair only compresses, so the transconductor cannot cancel it. Reaching
-52 dBc would need the ff current span to be about 0.6 of the ss span, or a
ring whose ff curve is straight over its range. The row stands in the pending
list with its figure.

The ring's own supply current rose with its speed and its bias branch: at tt
each ring with its buffers takes about 385 uA at mid-scale (273 MHz), 110 uA
of it in the bias branch, against 0.37 mA budgeted for both rings and their
buffers. A 70 ns run of the whole converter at +50 mV at tt drew 1.275 mA.

Phase error at its limit on the fast ring
-----------------------------------------

With the faster ring, the encoded phase of ring P at +0.4 V at tt_1v80_27c
(387 MHz) lags the taps' own crossings by up to 2 LSB in a nominal run,
against 1 LSB for the first cut at 371 MHz. Every error has the same sign,
so it is the flops' setup time (about 130 ps, 1.5 LSB at 387 MHz) and not a
bubble. Tap drivers of twice the width (second inverter p 1.68 um, n 0.84 um)
left it at 2 LSB, so the first-cut drivers were kept. The row's limit is
2 LSB, so it is met with no margin. The offset is common to both ends of a
sample's advance, so the output code does not see it.

Signoff run out of memory
-------------------------

The first whole signoff run of the drawn ring was stopped by the kernel's
out-of-memory killer after 47 minutes: a whole-converter run holds about
1.8 GB, and with eight signoff jobs and three ngspice in each dc command,
fourteen runs and two more started by hand asked for more than the 24 GB of
the machine. Six dc levels were killed, so dc failed at every corner. The run
now uses six signoff jobs and two ngspice in each dc command, at most nine
runs or about 16 GB. The same run showed a dc level taking over 30 minutes of
CPU, because the extracted ring has more devices (fingers) than the
schematic. The converter decks now use the KLU solver, which took 383 s
against 684 s for the transient of a 60 ns level run at tt_1v80_27c, with the
same 3,176 time points and the same supply current (1.2812 mA).

Rows with under 10% margin
--------------------------

In the signoff run of commit 466b603 three rows were met with under 10% of
margin. The span at ss_1v62_m40c (211.3 MHz against 200 MHz, 6%) is thin
because the ring's gain is lowest there, and a wider current range would
take ff past 453 MHz. The phase error (2 LSB against 2 LSB, in every
mismatch sample) is the flops' setup time on the fast ring (see above). The
lowest frequency at ss_1v62_m40c (66.0 MHz against 60 MHz) sits at 10%. The
spread of the 8 mismatch samples at +0.4 V and tt_1v80_27c was 383.7 to
393.8 MHz for ring P and 68.2 to 84.5 MHz for ring N.

Model too slow in Icarus
------------------------

The first real-number model evaluated the Lagrange cubic through four knots
and the input sine at every step of 1/1024 of a sample period, and drew both
noise terms at every step. In Icarus that took 77 us a step, so 8,256 samples
took 10.8 minutes. The cubics are now held in Newton form for each interval
between knots (three multiplications a ring), the sine is advanced by a
rotation and anchored again at every sample, and the noise terms are added
once a sample as the integral of white noise over the sample, through the
local tuning slope for the transconductor and as a random walk for the
jitter. The same record takes 62 s, and a ring of 403 MHz still advances by
only 0.08 LSB a step. With linear knots of 260 MHz span the model gives
63.6 dB, against 63 dB for ideal first-order shaping at that span.

Transconductor noise deck short of the band
-------------------------------------------

The first noise deck swept ``dec 20 10k 5meg``, and ngspice stops such a
sweep at the last point of its grid below the stop frequency, 4.47 MHz. The
input-referred noise read 174.6, 188.3 and 163.5 uV at tt, ss and ff. The
model bench sweeps 1 kHz to 20 MHz and integrates its own spectrum over
exactly 10 kHz to 5 MHz, checked against ngspice's total over the sweep, and
reads 180.2, 193.8 and 169.1 uV. The degeneration resistor gives 32.3 uV of
it at tt, referred to the input, so the kit's poly resistor does make
noise in this run.

Ring jitter estimate
--------------------

The jitter comes from one stage of the ring built in the bench from the
cell's own device lines, biased at the zero-input current with its input tied
to its output, and loaded by the next stage, the tap buffer and the
extracted wiring of node n0 (6.5 fF). The node capacitance is read from the
pole of the node's impedance, and the slew is ICTL over that capacitance.
At tt and ff the impedance has more than one pole (the source nodes of the
switches), so the capacitance reads 38 fF at tt and 65 fF at ff, against
12 to 16 fF from the slew of a transient of the extracted ring at the same
current. The estimate therefore overstates the jitter about 2.5 times at tt
and 4.5 times at ff. It was kept, because it errs on the safe side and the
jitter is far below the other terms: 1.7 ps of period jitter at tt gives
about 0.02 LSB of noise a sample.

Encoder flagged six-transition reorderings
------------------------------------------

The first encoder placed a window only if every bit that differed from the
clean code lay from 4 bits below to 3 bits above the front. Every order of up
to five adjacent transitions was decoded exactly, but 7,200 of the 151,200
reorderings of six were flagged as garbled, where Design of VCO-based ADCs
(Paper H) decodes every such reordering within 2 LSB. The window now accepts
any mismatch pattern that lies within six adjacent bits, and every order of
up to six transitions decodes exactly. The encoder accepts 960 of the 32,768
words, all of them reorderings of up to six, and it is smaller (212 cells
against 274 after mapping to sky130_fd_sc_hd).

Logic too slow at the slow corner
---------------------------------

The first run of the stock flow routed the logic with no violation and met
hold at both corners and setup at the fast one, but setup at ss_n40C_1v60
missed by 8.65 ns. The encoder and phase join took about 15.8 ns in one stage
there, and every other stage of the datapath (first difference modulo 240,
DOUT) missed by 4.5 to 7 ns, because a flop's clock-to-output is about
0.85 ns and a maj3_1 about 1 ns at that corner.

The encoder now places a front wherever nine ones stand in a row in the
circular code. That gives the same 960 words and phases as the two ones
counters with far less depth, but the whole encoder behind the input
registers still missed setup by 0.64 ns. The flag and ones count of each even
front are therefore formed ahead of the input registers, where the sample has
most of a clock after the sampler flops, and the phase join moved in front of
the phase register. The first difference and its run-on over a garbled sample
work on {count, phase} pairs, so that no stage adds a multiple of 30, and DOUT
is formed from the two rings' steps in the stage that forms the advances.
DOUT, the advances and ERR now come one clock later (k + 4) and the phases
where they were (k + 2). Synthesis leaves out the or3, or4 and maj3 cells, and
the flow repairs setup to a 0.7 ns margin. The next run routed with no
violation and met both corners, with a setup slack of 0.150 ns at
ss_n40C_1v60 (DOUT and the run-on joined phase bind), 0.926 ns at ss_100C_1v60
and 3.37 ns at the fast corner, and a hold slack of 0.205 ns at slow and
0.112 ns at fast. It has 2,752 cells on 47,646 square microns of core at 54%
utilisation, against 2,772 cells on 40,189 square microns at 63% before.

Encoder bench blind to extra words
----------------------------------

With the pipelined encoder, a slip that let one more bit into the acceptance
rule passed the whole logic bench with no failure, because every case of the
bench is a word that should be placed or a few garbled words, and the extra
words it placed were none of them. The encoder bench now also counts the
words of all 32,768 that are placed and fails unless exactly 960 are.

Circuit fault on a failing row
------------------------------

The circuit fault widens ring P's floor mirror in the transconductor ten
times, so the two rings sit at different points of their tuning curves and
their second harmonics no longer cancel in fP - fN. In a design run at
tt_1v80_27c it took the model's SNDR from 52.3 to 42.1 dB. Signoff counts a fault only where it turns a passing item
into a failing one, and the SNDR row already fails at ff_1v98_85c (40.6 dB,
set by the tuning third harmonic), so the catch cannot be counted. The fault
stays in the configuration and in the pending list until the SNDR row passes
at every corner.

Rising and falling taps
-----------------------

Adjacent transitions of a ring alternate between a rising and a falling tap,
and the first-cut tap buffers (first inverter p 0.42 um, n 0.42 um, second
inverter p 0.84 um, n 0.42 um) let every falling tap land late. The first
inverter's threshold sits below mid-supply and its rising output has only the
narrow pfet, and the sampler flop needs a longer setup for a falling D than for
a rising one. In the dc and sine runs 80 to 100% of the encoded phases were
even, so pairs of phases merged.

The model bench measures the offset at the fastest ring of its corner (ring P
at +0.4 V, with the transconductor and the extracted ring). The buffered taps'
mid-supply crossings are set against a uniform grid of T/30 from each rising
crossing of T0, and a bisection of the D edge on a sampler flop behind its own
clkbuf_4, with linear D ramps of the taps' measured 20 to 80% times, gives the
setup for a rising and a falling D. The offset is the falling taps' mean
displacement plus the falling setup less the rising one, in LSB of T/30. The
figures below were taken with that measurement, run by hand through signoff
on the drawn ring.

=========================  ============  ============  ============
offset (LSB)               tt_1v80_27c   ss_1v62_m40c  ff_1v98_85c
=========================  ============  ============  ============
first cut, buffers alone   +0.73         +0.76         +0.63
first cut, with the flops  +1.12         +1.22         +0.95
new buffers, alone         -0.09         -0.22         +0.00
new buffers, with flops    +0.05         -0.18         +0.19
=========================  ============  ============  ============

The second inverter now has a pfet of 0.42 um and an nfet of 0.84 um. Its
gate load on the first inverter's output is unchanged and the first inverter
is untouched, so the ring node sees the same load (ring P at +0.4 V and tt
ran at 385 MHz against 388 MHz before, from the slightly taller drawn cell).
The slow rise and fast fall of the tap (121 and 38 ps from 20 to 80% at tt)
move each falling tap about 0.8 LSB earlier, which also covers the flop's
longer setup for a falling D (57 against 46 ps at tt). A wider first-inverter
pfet (0.63 um) overshot to -0.38 LSB at tt and slowed the ring to 377 MHz,
which the span row at ss cannot spare. The second drivers keep their sizes,
because they set the counter's clock path, and they load every tap alike.

The row holds the offset within 0.3 LSB at every corner, which keeps every
phase at least 0.7 LSB wide. The model samples its falling taps with the
measured offset (``+aperture_offset_lsb``). The dc command runs its model
without it, because the codes of a run sum to its phase advance and the mean
over 32 samples moves by at most 1/16 LSB.

Straight tuning at the fast corner
----------------------------------

The third harmonic at ff_1v98_85c was worked on the composition before
anything else: the ring's own curve from its curve bench, fed by a bench
current, and the transconductor's currents at the nine knots from gm_dc.
``tools/compose.py`` reads both run logs, takes each ring's frequency at its
knot currents by the cubic of catro/tuning.py (ring P at ICTL_P, ring N at
ICTL_N, one ring cell), and prints the harmonics of fP - fN at 200 mV peak
with each ring's span, the lowest and highest frequency and the least
current. The curve bench now sweeps 170 to 30 uA in 5 uA steps and 28 to
4 uA in 2 uA steps, because ff reaches 141 uA and its curve bends below
30 uA. On the present transconductor the composition gives -54.4, -57.5 and
-40.8 dBc at tt, ss and ff, against -54.4, -57.1 and -40.8 dBc from the
knots of the signoff run. Each ring curve took 325 to 385 s of CPU, and a
gm_dc run with its noise deck about 30 s.

Every attempt below was composed at the three corners and, where noted, at
ss_1v62_m40c with low resistors and capacitors, ff_1v62_85c and
ss_1v98_m40c. The noise is the transconductor's input-referred noise over
10 kHz to 5 MHz from the noise deck of the model bench. None of them was
taken, so the transconductor is unchanged and the model bench was not run
on any of them.

.. list-table:: Attempts on the transconductor, composed with the extracted ring alone
   :header-rows: 1

   * - Attempt
     - Change
   * - v0
     - present transconductor
   * - bL16, bL30
     - res_high_po 0.69 x 16 (bL16) or 0.69 x 30 (bL30) between the load
       diodes DP and DN, which diverts part of the differential current from
       the diodes. The diodes' impedance rises when hot, so ff loses more of
       its slope than ss.
   * - bO16
     - res_high_po 0.69 x 16 between ICTL_P and ICTL_N, across the rings'
       bias diodes
   * - aP8
     - tails partly from a current that follows res_high_po: an nfet eight
       times the IREF diode over res_high_po 0.69 x 16 (about 10 uA at tt),
       mirrored 1:1 into a diode that drives tail sinks of 31/1 beside tail
       sinks of 40/1 from IREF. The current is the PTAT voltage of the two
       nfets over the resistor, so it is largest at ff.
   * - C1, C2, C3
     - aP8 with a diverter across the ring bias diodes and a lighter
       degeneration to restore the ss slope: C1 tails 40/1 (PTAT) and 34/1,
       0.69 x 24 across the outputs, degeneration 0.69 x 15; C2 50/1 and
       28/1, 0.69 x 20, 0.69 x 13; C3 31/1 and 40/1, 0.69 x 30, 0.69 x 16

.. list-table:: Composed figures (hd3 at -6 dBFS, span of each ring between full-scale inputs, least current of the two outputs)
   :header-rows: 1

   * - Attempt
     - Case
     - hd3 (dBc)
     - Span (MHz)
     - Lowest (MHz)
     - Highest (MHz)
     - Least current (uA)
     - Noise (uV rms)
   * - v0
     - tt_1v80_27c
     - -54.4
     - 313
     - 74
     - 388
     - 19.7
     - 180.2
   * - v0
     - ss_1v62_m40c
     - -57.5
     - 211
     - 66
     - 277
     - 16.0
     - 193.6
   * - v0
     - ff_1v98_85c
     - -40.8
     - 374
     - 67
     - 442
     - 28.5
     - 169.1
   * - v0
     - ss_1v62_m40c_low_rc
     - -63.9
     - 254
     - 33
     - 287
     - 7.5
     - 153.1
   * - v0
     - ff_1v62_85c
     - -56.8
     - 353
     - 64
     - 416
     - 18.0
     - 164.7
   * - v0
     - ss_1v98_m40c
     - -54.3
     - 282
     - 73
     - 355
     - 19.7
     - 194.9
   * - bL16
     - tt_1v80_27c
     - -52.8
     - 156
     - 184
     - 339
     - 45.8
     - 282.9
   * - bL16
     - ss_1v62_m40c
     - -54.9
     - 118
     - 132
     - 250
     - 37.3
     - 278.7
   * - bL16
     - ff_1v98_85c
     - -44.9
     - 183
     - 173
     - 356
     - 59.8
     - 296.1
   * - bL16
     - ss_1v62_m40c_low_rc
     - -47.1
     - 121
     - 131
     - 252
     - 36.9
     - 246.5
   * - bL16
     - ff_1v62_85c
     - -50.1
     - 158
     - 206
     - 364
     - 48.4
     - 284.0
   * - bL30
     - tt_1v80_27c
     - -55.6
     - 200
     - 155
     - 354
     - 38.4
     - 234.8
   * - bL30
     - ss_1v62_m40c
     - -57.9
     - 146
     - 114
     - 259
     - 30.8
     - 239.0
   * - bL30
     - ff_1v98_85c
     - -43.3
     - 237
     - 144
     - 381
     - 51.7
     - 236.5
   * - bO16
     - tt_1v80_27c
     - -60.8
     - 214
     - 144
     - 358
     - 35.9
     - 181.7
   * - bO16
     - ss_1v62_m40c
     - -61.0
     - 151
     - 110
     - 261
     - 29.4
     - 194.7
   * - bO16
     - ff_1v98_85c
     - -43.6
     - 262
     - 128
     - 390
     - 47.4
     - 170.8
   * - bO16
     - ss_1v62_m40c_low_rc
     - -49.4
     - 163
     - 102
     - 265
     - 26.9
     - 154.3
   * - bO16
     - ff_1v62_85c
     - -55.6
     - 229
     - 156
     - 384
     - 37.3
     - 166.5
   * - aP8
     - tt_1v80_27c
     - -52.2
     - 306
     - 94
     - 399
     - 24.0
     - 184.8
   * - aP8
     - ss_1v62_m40c
     - -57.7
     - 212
     - 66
     - 277
     - 15.9
     - 192.6
   * - aP8
     - ff_1v98_85c
     - -43.8
     - 382
     - 97
     - 479
     - 38.0
     - 177.1
   * - aP8
     - ss_1v62_m40c_low_rc
     - -56.7
     - 249
     - 46
     - 294
     - 10.6
     - 157.0
   * - aP8
     - ff_1v62_85c
     - -46.6
     - 332
     - 103
     - 435
     - 26.4
     - 172.8
   * - aP8
     - ss_1v98_m40c
     - -54.2
     - 281
     - 75
     - 357
     - 20.2
     - 194.7
   * - C1
     - tt_1v80_27c
     - -71.9
     - 270
     - 126
     - 396
     - 31.5
     - 152.4
   * - C1
     - ss_1v62_m40c
     - -54.5
     - 192
     - 82
     - 275
     - 20.8
     - 157.1
   * - C1
     - ff_1v98_85c
     - -42.9
     - 344
     - 133
     - 477
     - 48.6
     - 147.4
   * - C1
     - ss_1v62_m40c_low_rc
     - -49.4
     - 202
     - 87
     - 289
     - 22.1
     - 130.0
   * - C1
     - ff_1v62_85c
     - -55.4
     - 275
     - 157
     - 432
     - 37.7
     - 144.0
   * - C2
     - tt_1v80_27c
     - -62.0
     - 275
     - 131
     - 406
     - 32.7
     - 139.4
   * - C2
     - ss_1v62_m40c
     - -50.7
     - 196
     - 83
     - 279
     - 21.0
     - 142.7
   * - C2
     - ff_1v98_85c
     - -42.8
     - 353
     - 143
     - 496
     - 51.5
     - 135.5
   * - C3
     - tt_1v80_27c
     - -82.4
     - 276
     - 115
     - 391
     - 29.0
     - 157.9
   * - C3
     - ss_1v62_m40c
     - -57.3
     - 195
     - 78
     - 273
     - 19.6
     - 164.0
   * - C3
     - ff_1v98_85c
     - -42.5
     - 346
     - 118
     - 464
     - 44.5
     - 152.0
   * - C3
     - ss_1v62_m40c_low_rc
     - -50.4
     - 208
     - 78
     - 286
     - 19.5
     - 134.5
   * - C3
     - ff_1v62_85c
     - -56.9
     - 288
     - 138
     - 426
     - 33.7
     - 148.3

The diverter across the load diodes (bL16) moved the ratio of the ff slope
to the ss slope from 1.12 to 0.88, the change that the fast corner needs,
but it halved the slope at every corner and raised the noise to 279 to
296 uV. Restoring the ss slope needs twice the pair's swing on the ss tails,
which is more than the tails carry. Across the rings' bias diodes (bO16),
which work in strong inversion, the ratio only fell to 1.02, at unchanged
noise.

Tails that follow res_high_po (aP8) lifted the ff centre from 85 to 98 uA and
cut the ff compression, which took ff from -40.8 to -43.8 dBc, left ss
unchanged and cost 37 uA of supply at tt. The ff slope rose from 140 to 148 uA/V,
so the highest frequency reached 479 MHz, and ff_1v62_85c fell from -56.8 to
-46.6 dBc, because the pair's compression cancels the ring's curvature there
as at tt. The lighter degeneration of C1 to C3 cut the noise by 12 to
23% at the three corners and made tt very straight, but the ss span fell to
192 to 196 MHz and the ff top rose to 464 to 496 MHz.

The ff third harmonic therefore still misses -52 dBc after three kinds of
attempt (diverters at two places, tails that follow the resistor, and their
combination). The best ff figure that held ss was -43.8 dBc (aP8), which
misses the SNDR row as well. No element tried here lowers the ff slope
without lowering the ss slope nearly as much: the resistor corners move the
degeneration and any resistive diverter alike, and the only temperature
lever, the load diodes' impedance, comes with a loss of signal that the ss
tails cannot carry. A ring whose ff curve is straighter is the way of
Ring attempts at the fast corner.

The ss crossing with low resistors and capacitors composes to a lowest
frequency of 33 MHz with the present transconductor, which confirms the
crossing failure recorded in the tuning linearity analysis. aP8 raised it to
46 MHz and C1 and C3 to 87 and 78 MHz.

Gain return keyed to the fast corner
------------------------------------

The attempts above show that the ff third harmonic needs the tuning to expand
at ff_1v98_85c alone, while tt, ss and ff_1v62_85c keep the pair's present
compression against their expansive rings. The ring's dome moves up in
current with the window in which its switches conduct together, about VDD
less both thresholds. The floor branch (two diodes and a resistor across the
supply) draws a current that follows the same quantity, so the floor copy is
the key. Each attempt below was composed as before, on the extracted ring with
the first-cut tap buffers, with the transconductor's noise from the noise deck
of the model bench. The figures are hd3 at -6 dBFS in dBc, span, lowest and
highest frequency in MHz.

.. list-table:: Keyed attempts, composed
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - d1, d2
     - pfet in triode between the load diodes, gate at VSS (1.5/1 and
       0.6/1), so it conducts with VDD less the pfet threshold
     - ss untouched (211 MHz), ff slope 140 down to 102 uA/V, but ff stays
       at -40.7 dBc: the diodes' voltage grows faster than their current,
       so the diverter takes more at full scale and compresses.
   * - d3 to d5
     - d1 or 2.5/1 with three to four times the floor mirror, ff centre
       106 to 121 uA
     - ff -42.4 to -43.5 dBc with the top at 442 to 477 MHz. The pair and
       the diverter still compress.
   * - e1 to e6
     - an nfet pair, each device diode-connected onto its own load diode,
       its tail mirrored from the floor diode: it takes gain near zero and
       returns it once it steers fully, so it expands
     - e4 (tail 6 times the floor diode) gives ff -51.4 dBc, but tt falls
       to -40.6 and ff_1v62_85c to -39.9 dBc, because the floor is not zero
       there and those rings are already expansive.
   * - f1, f2
     - a third diode in the floor branch to sharpen the key
     - the floor nearly vanishes at every corner (ff centre 75 uA), ff
       -41.5 to -42.5 dBc.
   * - k1 to k13
     - the pair's tail from a rectified key: eight times the floor diode
       less a fixed share of IREF, the excess into a diode. The floor mirror
       shrinks to hold the ff top.
     - tt, ss, ff_1v62_85c and ss_1v98_m40c unchanged to 0.1 dB. ff from
       -48.1 (offset 10 uA) to -62.6 dBc (5 uA, floor mirror 1), with span
       206 to 237 MHz and top 442 to 466 MHz. A wider return pair (20/0.5)
       steered too sharply (-47.2 dBc), and degenerating it (k6) gave
       -50.2 dBc.

The chosen design is k11: key 8 times the floor diode against 5.8 uA from
IREF (XNOFF 10.5/1), a return pair of 10/0.5 in weak inversion on a tail of
twice the key diode, and floor mirrors of 3/1 instead of 4.5/1.

.. list-table:: k11 composed at the six cases
   :header-rows: 1

   * - Case
     - hd3 (dBc)
     - Span (MHz)
     - Lowest (MHz)
     - Highest (MHz)
     - Least current (uA)
     - Noise (uV rms)
   * - tt_1v80_27c
     - -54.4
     - 315
     - 71
     - 386
     - 19.0
     - 179.8
   * - ss_1v62_m40c
     - -57.5
     - 211
     - 66
     - 277
     - 16.0
     - 193.6
   * - ff_1v98_85c
     - -55.2
     - 219
     - 228
     - 447
     - 74.6
     - 299.3
   * - ff_1v62_85c
     - -57.8
     - 354
     - 61
     - 415
     - 17.4
     - 164.3
   * - ss_1v98_m40c
     - -54.1
     - 283
     - 71
     - 354
     - 19.1
     - 194.4
   * - ss_1v62_m40c_low_rc
     - -63.9
     - 254
     - 33
     - 287
     - 7.5
     - 153.1

The model bench at ff_1v98_85c on k11 with the resized tap buffers gave knots
with a third harmonic of -54.2 dBc and a fifth of -74.9 dBc, an SNDR of
50.1 dB (against 40.6 dB before), an aperture offset of +0.18 LSB and an
input-referred noise of 298.7 uV. The span bench there gave 215.3 MHz, a
lowest frequency of 226.4 MHz and a highest of 441.7 MHz, at a least current
of 74.6 uA.

The fast corner pays for its straightness in noise. Its slope is 61% of the
former one, so every source after the load diodes (mirrors and the rings'
bias diodes) is referred to the input through less gain, and the input
noise at ff rises from 169 to 299 uV (-53.5 dB at -6 dBFS, on the thermal
budget line). The zero-input frequency at ff rises to 346 MHz, above the
plan's 200 to 260 MHz, because the key adds its current to both load diodes.
The ss crossing with low resistors and capacitors is not helped (lowest
33 MHz, still listed).

The crossings run on the chosen design (commit 9b99692, Crossings) found a
new miss. At ff transistors with high resistors and capacitors the span is
187.0 MHz against 200 (320 MHz before the key), because the high
degeneration and the return pair both cut the swing, and the key weakens
little with the resistor corner. A return pair degenerated by res_high_po
between two separate tails would return less gain at high resistance.
Composed at ff_1v98_85c and at that crossing (ring curve of the crossing run
once for this), 0.69 x 4 gave -54.1 dBc and 226 MHz at ff with the top at
454 MHz and 198 MHz at the crossing, and 0.69 x 10 gave 212 MHz at the
crossing but -48.6 dBc at ff. None held the ff top, the ff third harmonic
and the crossing's span together, so the crossing stands in the pending list.

The key follows the supply, so the gain at ff does too. ``make supply`` on
the chosen design gives an output shift of 0.89 LSB per 10 mV of supply at
full scale at ff_1v98_85c, against 0.16 LSB before the key, and 0.37 and
0.46 LSB at tt and ss (Supply sensitivity in the datasheet).

Ring attempts at the fast corner
--------------------------------

The ring's own curve at ff_1v98_85c was reshaped so that it composes with the
present transconductor. With equal starving currents above and below, the
slope of the drawn ring peaked at 3.74 MHz/uA near 70 uA, inside the
transconductor's range of 28 to 141 uA, so its odd-order curvature was
compressive and added to the pair's. At tt and ss the slope falls over the
whole range instead, and the pair's compression cancels it.

Each variant was drawn with layout/ring.py, extracted and simulated through
signoff on the ring alone, fed by a bench current, and composed with
``tools/compose.py`` against the gm_dc currents of the present transconductor
at the nine knots of each case. To save time the variants were screened with
a copy of the curve bench that sweeps 14 currents (160 to 4 uA) instead of 42.
On the present ring the 14 points compose to -40.7 and -57.5 dBc at
ff_1v98_85c and ss_1v62_m40c, against -40.8 and -57.5 dBc from the full
sweep. Each screening run took 105 to 140 s of CPU, and every figure in the
table of composed figures comes from the screen.

.. list-table:: Variants of the ring stages
   :header-rows: 1

   * - Variant
     - Change
     - Reason
   * - v0
     - present ring: switches lvt nfet 1.26/0.15 and svt pfet 3.78/0.15,
       starving nfets and pfets both at ICTL
     - reference
   * - A1
     - svt nfet switch and hvt pfet switch
     - a smaller crowbar window VDD - Vtn - abs(Vtp) at 1.98 V
   * - A2
     - hvt pfet switch, lvt nfet switch kept
     - half of that window shift, to spare ss
   * - B1, B2
     - XPDIODE 36/0.5 (starving pfets at 1.33 x ICTL) or 64/0.5 (0.75 x)
     - unequal upper and lower currents, so the output does not stall
       while both switches conduct
   * - B3, B4
     - XPDIODE 6/0.5 (8 x ICTL) or 16/0.5 (3 x ICTL)
     - starving in effect on the falling edge only, without a change of
       topology
   * - B5, B6
     - B3 and B4 with the hvt pfet switch
     - to slow ff more than ss
   * - D1, C1, E1
     - XNDIODE 12/1 and XNBIAS 18/1 (starving nfets at 0.83 x ICTL, bias
       branch still at 1.5 x ICTL), XPDIODE 28.8, 19.2 or 14.4 (starving
       pfets at 2, 3 or 4 times the nfets)
     - the nfet mirror moves the whole ff range down, to keep its top under
       453 MHz
   * - F5 to F20
     - a fixed 5, 10 or 20 uA added to ICTL, composed on the v0 curve only
       (nothing drawn)
     - faster edges at the low end

.. list-table:: Composed figures (hd3 at -6 dBFS, span of each ring between full-scale inputs, least current of the two outputs)
   :header-rows: 1

   * - Variant
     - Case
     - hd3 (dBc)
     - Span (MHz)
     - Lowest (MHz)
     - Highest (MHz)
     - Least current (uA)
   * - v0
     - tt_1v80_27c
     - -54.4
     - 313
     - 74
     - 388
     - 19.7
   * - v0
     - ss_1v62_m40c
     - -57.5
     - 211
     - 66
     - 277
     - 16.0
   * - v0
     - ff_1v98_85c
     - -40.8
     - 374
     - 67
     - 442
     - 28.5
   * - v0
     - ss_1v62_m40c_low_rc
     - -63.9
     - 254
     - 33
     - 287
     - 7.5
   * - v0
     - ff_1v62_85c
     - -56.8
     - 353
     - 64
     - 416
     - 18.0
   * - v0
     - ss_1v98_m40c
     - -54.3
     - 282
     - 73
     - 355
     - 19.7
   * - A1
     - ff_1v98_85c
     - -69.5
     - 289
     - 90
     - 380
     - 28.5
   * - A1
     - ss_1v62_m40c
     - -53.3
     - 156
     - 51
     - 207
     - 16.0
   * - A2
     - ff_1v98_85c
     - -51.3
     - 328
     - 80
     - 408
     - 28.5
   * - A2
     - ss_1v62_m40c
     - -54.0
     - 170
     - 54
     - 225
     - 16.0
   * - B1
     - ff_1v98_85c
     - -42.0
     - 387
     - 78
     - 465
     - 28.5
   * - B1
     - ss_1v62_m40c
     - -57.0
     - 214
     - 69
     - 283
     - 16.0
   * - B2
     - ff_1v98_85c
     - -40.3
     - 342
     - 54
     - 396
     - 28.5
   * - B3
     - ff_1v98_85c
     - -53.9
     - 373
     - 147
     - 520
     - 28.5
   * - B3
     - ss_1v62_m40c
     - -55.6
     - 222
     - 81
     - 303
     - 16.0
   * - B4
     - ff_1v98_85c
     - -56.8
     - 380
     - 121
     - 501
     - 28.5
   * - B4
     - ss_1v62_m40c
     - -56.5
     - 219
     - 78
     - 297
     - 16.0
   * - B5
     - ff_1v98_85c
     - -59.1
     - 323
     - 127
     - 450
     - 28.5
   * - B5
     - ss_1v62_m40c
     - -50.8
     - 182
     - 63
     - 246
     - 16.0
   * - B6
     - ff_1v98_85c
     - -59.8
     - 323
     - 115
     - 438
     - 28.5
   * - B6
     - ss_1v62_m40c
     - -51.6
     - 179
     - 61
     - 240
     - 16.0
   * - D1
     - ff_1v98_85c
     - -45.8
     - 349
     - 81
     - 430
     - 28.5
   * - E1
     - ff_1v98_85c
     - -49.8
     - 339
     - 112
     - 450
     - 28.5
   * - C1
     - tt_1v80_27c
     - -52.9
     - 291
     - 89
     - 380
     - 19.7
   * - C1
     - ss_1v62_m40c
     - -62.5
     - 204
     - 67
     - 272
     - 16.0
   * - C1
     - ff_1v98_85c
     - -51.5
     - 344
     - 99
     - 443
     - 28.5
   * - C1
     - ss_1v62_m40c_low_rc
     - -78.6
     - 246
     - 36
     - 282
     - 7.5
   * - C1
     - ff_1v62_85c
     - -53.7
     - 331
     - 85
     - 416
     - 18.0
   * - C1
     - ss_1v98_m40c
     - -53.4
     - 260
     - 82
     - 343
     - 19.7
   * - F5
     - ff_1v98_85c
     - -41.6
     - 372
     - 82
     - 454
     - 33.5
   * - F5
     - ss_1v62_m40c
     - -57.9
     - 200
     - 83
     - 283
     - 21.0
   * - F10
     - ff_1v98_85c
     - -42.5
     - 367
     - 98
     - 466
     - 38.5
   * - F10
     - ss_1v62_m40c
     - -58.1
     - 189
     - 99
     - 288
     - 26.0
   * - F20
     - ff_1v98_85c
     - -44.1
     - 355
     - 132
     - 488
     - 48.5
   * - F20
     - ss_1v62_m40c
     - -58.7
     - 169
     - 129
     - 298
     - 36.0

Changes of threshold (A1, A2, B5, B6) straightened ff, down to -69.5 dBc
for A1, but slowed ss far more than the transconductor's fixed currents can
spare, and the ss span fell to 156 to 183 MHz. Starving pfets at 1.33 or
0.75 times the nfets (B1, B2) left the dome in place. At three times or more
(B3, B4) the rising output wins as soon as its pfet switch turns on and the
falling edge alone is set by the starving current, so the output no longer
waits on slow edges for the opposite switch to turn off. The ff slope then
peaks at or below 35 uA and ff composes to -53.9 and -56.8 dBc, with the ss span
kept at 219 to 222 MHz. Every ring straightened this way runs faster at the
bottom of the ff range, and so at its top (501 and 520 MHz). The ratio of
the ff highest frequency to the ss span must stay under 453 / 200 = 2.27,
and it was 2.09 for v0 against 2.17 to 2.47 for every variant above that
was run at ss. A fixed
current added to ICTL (F5 to F20) moves the range further up the dome, which
raises the ff top and costs ss span for at most 3.3 dB at ff.

The nfet mirror of C1 (starving nfets at 0.83 x ICTL) moves the whole range
down the curve at every corner, which trades the ss span for the ff top.
With the pfets at three times the nfets ff composes to -51.4 dBc, against
-45.8 dBc at two times (D1) and -49.8 dBc at four times (E1). C1 was the
best ring found.
Its ff slope rises from 3.4 MHz/uA at 15 uA to 3.66 near 40 uA and falls to
2.1 at 150 uA.

.. list-table:: Best ring (C1) against v0
   :header-rows: 1

   * - Figure
     - v0
     - C1
   * - hd3 at tt, ss, ff (dBc)
     - -54.4, -57.5, -40.8
     - -53.3, -58.8, -51.4
   * - hd3 at ss low RC, ff_1v62_85c, ss_1v98_m40c (dBc)
     - -63.9, -56.8, -54.3
     - -78.6, -53.6, -53.4
   * - span at ss_1v62_m40c (MHz)
     - 211
     - 204
   * - lowest at ss_1v62_m40c (MHz)
     - 66
     - 67
   * - highest at ff_1v98_85c, at ss_1v98_m40c (MHz)
     - 442, 355
     - 443, 343
   * - start-up at tt, ss, ff (ns)
     - 67.4, 78.4, 53.4
     - 64.3, 76.7, 47.1
   * - ring supply current at 74 uA, tt_1v80_27c (uA)
     - 392.1
     - 391.6

The C1 figures at tt, ss, ff and ff_1v62_85c in this table come from the
full 42-point sweep of the curve bench (345 to 373 s of CPU each), and those
at the two ss crossings from the screen. The full sweep's span, lowest and
highest frequencies agree with the screen to 0.1 MHz, and its third harmonic
is -53.3, -58.8, -51.4 and -53.6 dBc against -52.9, -62.5, -51.5 and
-53.7 dBc from the screen, so screened figures below about -55 dBc hold to a
few decibels only. The start-up runs used the bench currents of 19.5, 15.5
and 28 uA. The supply current is the ring cell's mean current at a bench
ICTL of 74 uA (the tt centre) over 30 ns of a 10 ps run, where v0 and C1
both ran at 273 MHz. DRC and LVS of
the drawn C1 pass. The wider bias area lengthened the cell to 126.2 um, which
showed that the rail contacts could come within 0.05 um of the end of their
li strip. A rail-contact count that keeps them 0.2 um from the ends was
drawn with C1.

The third harmonic at ff still misses the -52 dBc budget by 0.6 dB, although
it is well inside the -47 dBc at which the SNDR row fails. The ss span keeps
2% of margin instead of 6%, and tt moved from -54.4 to -53.3 dBc. The ss
crossing with low resistors and capacitors still runs its slow ring at
36 MHz, the failure recorded in the tuning linearity analysis. The ring
nodes now rise at about three times the rate at which they fall, while the
tap buffers were balanced for the equal edges of v0, so the offset between
rising and falling taps must be measured again. The composition used gm_dc
currents taken with the 10/1 bias diode, and neither the converter benches
(span, dc, the model and its noise deck) nor the offset bench were run on C1.

C1 was not taken. It was found beside the gain return pair of the
transconductor (Gain return keyed to the fast corner), which reaches
-54.2 dBc at ff on the present ring with the ss span kept at 210 MHz, while C1
misses the budget at ff and leaves the ss span 2% of margin. The ring, its
layout and its rail contacts are therefore as before, and C1 stays a
recorded attempt of its own kind.

Start-up fault voided by the mode script
----------------------------------------

The CI run of commit 86002df met every row but failed its fault check: the
reference-filter fault, which keeps the rings starved past the end of the
start-up run, was not counted, because no item of ring_startup went from pass
to fail. The start-up deck printed that a ring did not start, and the mode
script then exited with an error, which voided the run instead of leaving its
rows without a value. The script now treats the deck's own report of a ring
that did not start as a result, prints no mode and lets both rows fail, while
a log with neither a start nor that report still fails the script. A design
run of the fault at ss_1v62_m40c then left ring_startup and startup_mode
without a value and no error. At ff_1v98_85c the faulted rings start, because
without IREF the key loses its offset and its whole floor copy feeds the
return pair and the load diodes, so the fault is caught at tt and ss.

Operating range
---------------

The rows held at the three CI corners only. ``make pvt`` ran the model bench
of the design as it stood (transconductor with the floor branch, the
fast-corner key and the gain return pair, the drawn ring) at the 45 points of
the operating-range grid, on commit 1224321, with the three points whose slow
ring fell below about 57 MHz run again on commit 6f41643, where the slow-end
aperture window was lengthened to hold two periods at 30 MHz. sf_1v98_85c,
whose run had not finished inside signoff's time limit on a loaded machine,
was run alone on commit 20eef83, with the same circuits. That table is
kept below as the baseline against which every later way is judged.

Baseline grid (SNDR in dB from the model, hd3 in dBc, span, lowest and highest
frequency of the knots in MHz, aperture offset of ring P in LSB at +0.4 V and
-0.4 V, transconductor input-referred noise in uV)::

    point                    SNDR    hd3   span lowest highest ap.fast ap.slow  noise
    ss_1v62_m40c             55.1  -59.8  209.9   65.3   275.5  -0.178  +0.273    194
    ss_1v62_27c              50.2  -51.1  203.9   90.2   294.4  -0.166  +0.228    196
    ss_1v62_85c              46.1  -46.6  196.2  110.3   306.9  -0.149  +0.193    201
    ss_1v80_m40c             53.2  -56.7  248.7   70.4   319.4  -0.120  +0.241    194
    ss_1v80_27c              51.5  -53.4  245.6   91.1   337.1  -0.128  +0.217    197
    ss_1v80_85c              44.5  -44.8  225.9  121.3   347.5  -0.125  +0.198    211
    ss_1v98_m40c             52.5  -54.7  281.0   70.6   351.7  -0.050  +0.206    194
    ss_1v98_27c              41.8  -42.1  224.1  142.8   367.0  -0.074  +0.201    239
    ss_1v98_85c              45.0  -45.9  158.9  220.1   379.1  -0.089  +0.128    301
    tt_1v62_m40c             56.4  -62.6  263.8   58.0   322.7  -0.005  +0.251    177
    tt_1v62_27c              50.3  -51.6  265.8   77.9   344.4  +0.003  +0.242    179
    tt_1v62_85c              46.0  -46.5  264.1   92.5   357.3  +0.020  +0.250    184
    tt_1v80_m40c             51.9  -53.3  310.1   54.9   365.7  +0.059  +0.195    177
    tt_1v80_27c              52.1  -53.8  312.3   70.9   383.8  +0.046  +0.231    180
    tt_1v80_85c              42.8  -43.1  271.4  121.1   392.9  +0.051  +0.268    208
    tt_1v98_m40c             57.3  -75.4  340.8   52.4   393.7  +0.117  +0.200    178
    tt_1v98_27c              42.1  -42.3  256.0  150.6   406.6  +0.094  +0.258    241
    tt_1v98_85c              46.8  -48.5  187.4  229.5   416.9  +0.085  +0.244    302
    ff_1v62_m40c             52.1  -53.4  341.1   37.1   380.1  +0.080  +0.114    157
    ff_1v62_27c              50.1  -50.9  350.5   50.1   402.1  +0.091  +0.187    160
    ff_1v62_85c              53.3  -56.5  350.4   60.9   412.6  +0.107  +0.254    164
    ff_1v80_m40c             57.5  -71.1  383.9   32.2   417.5  +0.147  +0.145    157
    ff_1v80_27c              48.5  -49.1  384.0   46.4   431.4  +0.138  +0.225    161
    ff_1v80_85c              44.1  -44.3  320.2  113.9   434.4  +0.145  +0.303    203
    ff_1v98_m40c             55.3  -64.4  385.8   46.7   433.1  +0.195  +0.202    169
    ff_1v98_27c              43.4  -43.8  286.1  152.0   438.2  +0.182  +0.287    241
    ff_1v98_85c              50.3  -53.9  216.4  226.5   442.9  +0.181  +0.311    299
    ss_1v62_m40c_low_rc      57.8  -65.3  249.9   33.2   285.1  -0.199  +0.234    153
    ss_1v80_m40c_low_rc      56.4  -61.4  296.8   33.9   332.7  -0.150  +0.178    153
    ss_1v98_m40c_low_rc      53.9  -56.2  331.8   34.8   367.8  -0.080  +0.171    154
    tt_1v62_m40c_low_rc      58.0  -69.8  290.1   37.3   329.0  -0.016  +0.195    155
    tt_1v80_m40c_low_rc      54.2  -56.3  338.8   33.8   374.1  +0.046  +0.157    155
    tt_1v98_m40c_low_rc      56.6  -62.0  368.1   34.9   403.7  +0.105  +0.185    156
    tt_1v62_85c_high_rc      47.6  -48.4  240.3  111.7   352.5  +0.026  +0.253    204
    tt_1v80_85c_high_rc      43.8  -44.3  251.2  134.8   386.1  +0.058  +0.264    228
    tt_1v98_85c_high_rc      46.4  -47.7  175.1  233.8   409.0  +0.094  +0.241    328
    ff_1v62_85c_high_rc      52.7  -55.8  296.0  102.3   398.8  +0.121  +0.265    207
    ff_1v80_85c_high_rc      45.8  -46.4  275.0  139.8   414.8  +0.162  +0.301    247
    ff_1v98_85c_high_rc      48.8  -52.8  187.8  232.6   420.4  +0.199  +0.308    356
    sf_1v80_27c              50.9  -52.7  301.0   69.7   371.2  +0.573  +0.567    181
    sf_1v62_m40c             54.8  -70.1  247.6   56.1   304.2  +0.659  +0.759    178
    sf_1v98_85c              47.2  -49.1  185.1  223.4   408.5  +0.534  +0.613    298
    fs_1v80_27c              52.2  -54.1  317.0   70.0   387.6  -0.442  -0.044    178
    fs_1v62_m40c             54.4  -57.7  273.6   58.2   332.6  -0.556  -0.140    175
    fs_1v98_85c              45.5  -46.6  186.2  229.0   415.2  -0.343  -0.112    306


The misses fall into four groups, each with its own cause.

- Heat and high supply compress the tuning. The floor branch follows VDD less
  both thresholds, so at 85 C and at 1.98 V it lifts every ring off its
  expansive low end (at tt_1v80_85c the least current rises from 19 to
  33 uA), and the pair's compression is no longer cancelled. The third
  harmonic reaches -42.1 dBc at ss_1v98_27c and -43.1 dBc at tt_1v80_85c, and
  20 of the 45 points miss -52 dBc, 10 of them the SNDR row.
- Where the key turns on without fast silicon it takes the span. The key
  follows the same quantity, so at ss_1v98_85c and tt_1v98_85c it returns
  gain on rings that already expand, and the span falls to 159 and 187 MHz.
- Cold, the floor vanishes and the pair swings most. The slow ring falls to
  52 to 58 MHz on typical silicon at -40 C, to 33.8 to 37.3 MHz at every cold
  point with low resistors, and to 46 to 50 MHz on fast silicon at 27 C and
  -40 C. At ff_1v62_m40c the slow ring stops.
- The aperture follows pfet against nfet strength. sf_1v80_27c sits at
  +0.57 LSB at both ends of the ring's range, and the hot fast points reach
  +0.30 to +0.31 LSB at the slow end, where the tap buffers add about
  0.2 LSB to a slow ring edge.

The highest frequency (442.9 MHz at ff_1v98_85c) and the fifth harmonic
hold at every point.

Transconductor ways across the operating range
----------------------------------------------

Three ways of making the differential tuning straight over the operating range were tried on the
transconductor alone, with the drawn ring unchanged. Each was judged on the composition: the
extracted ring's own curve, measured once at each grid point by the curve bench of the ring's
configuration, against the transconductor's currents at the nine knots from gm_dc at the same
point (``tools/compose_grid.py``). The transconductor's input-referred noise comes from the same
.noise run that the model bench uses (10 kHz to 5 MHz, 200 ohm sources, rings' bias diodes as the
load), and the supply current is gm_dc's figure at zero input, 10 uA of IREF included.

The screen follows the order of the plan's Tuning linearity section. The ss span must be at least
200 MHz, the lowest frequency at least 60 MHz, the ff top at most 453 MHz, and then the third
harmonic at -6 dBFS at most -52 dBc. Every screen is applied at every point.


Coverage
~~~~~~~~

Every figure below covers all 45 points of the grid. The drawn ring's curve was measured once at
each point, and the transconductor runs (gm_dc and .noise) of every way at each point, so a way
is composed again from its saved runs without simulating::

    python3 tools/compose_grid.py --gm NETLIST --saved --noise --curves CURVES --out OUT

A point whose currents leave the range of its curve is not composed and is listed with its reason.
The composition is not the model bench. Where the model bench's third harmonic in the baseline
grid above is above -60 dBc, the composed one lies within 3.1 dB of it (-55.8 against -52.7 dBc
at sf_1v80_27c, -42.0 against -42.3 dBc at tt_1v98_27c).

Baseline
~~~~~~~~

The committed transconductor (floor branch across the supply, key from the floor copy less
5.8 uA of IREF, gain return pair) gave:

.. list-table:: Baseline, worst of 45 points
   :header-rows: 1

   * - figure
     - worst
     - point
   * - third harmonic
     - -42.0 dBc
     - tt_1v98_27c
   * - fifth harmonic
     - -59.1 dBc
     - ff_1v98_m40c
   * - span
     - 158.9 MHz
     - ss_1v98_85c
   * - lowest frequency
     - 31.9 MHz
     - ff_1v80_m40c
   * - highest frequency
     - 443.3 MHz
     - ff_1v98_85c
   * - least ring current
     - 7.5 uA
     - ss_1v62_m40c_low_rc
   * - centre current
     - 108.8 uA
     - ff_1v98_85c
   * - supply current
     - 347.1 uA
     - ff_1v98_85c
   * - input-referred noise
     - 356.4 uV rms
     - ff_1v98_85c_high_rc

.. list-table:: Baseline, points that miss each screen
   :header-rows: 1

   * - screen
     - points missed
     - worst
   * - span at least 200 MHz
     - 7
     - 158.9 MHz at ss_1v98_85c
   * - lowest frequency at least 60 MHz
     - 16
     - 31.9 MHz at ff_1v80_m40c
   * - highest frequency at most 453 MHz
     - 0
     - none
   * - third harmonic at most -52 dBc
     - 19
     - -42.0 dBc at tt_1v98_27c

Its input-referred noise and supply current are 180 uV rms and 229 uA at tt_1v80_27c,
194 uV rms and 211 uA at ss_1v62_m40c, and 299 uV rms and 347 uA at ff_1v98_85c. 11 of the
45 points pass every screen. The lowest frequency misses at 16 points, every cold point with low
resistors among them (33.0 to 37.3 MHz), and the third harmonic at 19, the hot points and the
typical and fast points at 1.98 V and 27 C among them.


Way A: a linearised V-to-I
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each input drives a flipped voltage follower. The follower's bias is fixed, so the shunt device
under its source carries the bias less the current through the degeneration resistor, and the
resistor sees the input difference without the pair's own compression. The ring current is a copy
of the opposite side's shunt, so ring P rises with the input.

.. list-table:: Way A, device by device
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - reason
   * - XNREF
     - nfet_01v8
     - 18.2 / 1
     - IREF diode, 10 uA (as before)
   * - XNBP, XPBD
     - nfet_01v8, pfet_01v8
     - 18.2 / 1, 10 / 2
     - 10 uA copy into the pmos bias diode
   * - XPBP, XPBN
     - pfet_01v8
     - 36 / 2
     - 36 uA into each follower, above the 25 uA of signal current at full scale
   * - XNIP, XNIN
     - nfet_01v8_lvt
     - 24 / 0.5
     - input followers, sized as the former pair for the headroom at ss_1v62_m40c
   * - XNTP, XNTN
     - nfet_01v8
     - 40 / 1
     - shunt devices that close each follower's loop
   * - XRDEG
     - res_high_po
     - 0.69 / 30
     - about 14.6 kΩ between the follower sources
   * - XNCP, XNCN
     - nfet_01v8
     - 20 / 1
     - half copies of the opposite shunt
   * - XPMP, XPMN; XPOP, XPON
     - pfet_01v8_lvt
     - 10 / 1; 40 / 1
     - diode and 1:4 mirror into each ring, so the ring centre is twice the follower bias
   * - XCCP, XCCN
     - cap_mim_m3_1
     - 8 x 8
     - compensation at each follower drain, for phase margin

The former tails, loads, floor branch, key and gain return pair were removed. The loop was broken
at the shunt gates (inductor and capacitor of 1 G each) in an .ac run at zero input:

.. list-table:: Way A, local loop gain
   :header-rows: 1

   * - corner
     - differential: gain, unity, phase margin
     - common mode: gain, unity, phase margin
   * - tt_1v80_27c
     - 47.3 dB, 300 MHz, 64.5 degrees
     - 62.3 dB, 354 MHz, 58.0 degrees
   * - ss_1v62_m40c
     - 49.6 dB, 312 MHz, 64.1 degrees
     - 62.0 dB, 358 MHz, 58.6 degrees
   * - ff_1v98_85c
     - 43.5 dB, 289 MHz, 65.2 degrees
     - 62.1 dB, 352 MHz, 57.3 degrees

Without the capacitors the phase margin was 37 to 44 degrees differential and 27 to 30 degrees in common mode.


Composed over the grid:

.. list-table:: Way A, worst of the 44 composed points
   :header-rows: 1

   * - figure
     - worst
     - point
   * - third harmonic
     - -44.1 dBc
     - ff_1v98_85c
   * - fifth harmonic
     - -62.1 dBc
     - ff_1v62_85c
   * - span
     - 172.9 MHz
     - ss_1v62_85c
   * - lowest frequency
     - 42.7 MHz
     - ss_1v62_m40c_low_rc
   * - highest frequency
     - 469.9 MHz
     - ff_1v98_m40c
   * - least ring current
     - 9.9 uA
     - ss_1v62_m40c_low_rc
   * - centre current
     - 83.0 uA
     - fs_1v98_85c
   * - supply current
     - 296.5 uA
     - fs_1v98_85c
   * - input-referred noise
     - 413.8 uV rms
     - ff_1v98_85c_high_rc

.. list-table:: Way A, points that miss each screen
   :header-rows: 1

   * - screen
     - points missed
     - worst
   * - span at least 200 MHz
     - 2
     - 172.9 MHz at ss_1v62_85c
   * - lowest frequency at least 60 MHz
     - 9
     - 42.7 MHz at ss_1v62_m40c_low_rc
   * - highest frequency at most 453 MHz
     - 2
     - 469.9 MHz at ff_1v98_m40c
   * - third harmonic at most -52 dBc
     - 33
     - -44.1 dBc at ff_1v98_85c

ss_1v98_m40c_low_rc is not composed, because way A takes the fast ring to 174.1 uA there and the
curve was measured up to 170 uA. The input-referred noise is 345, 369 and 315 uV rms at tt, ss and
ff against 180, 194 and 299 uV for the baseline, and the supply current 280, 258 and 296 uA.

Way A fails, and no sizing of it can pass with the drawn ring. A linear transconductor leaves the
ring's own curvature in the tuning: expansive at tt and ss, compressive at ff. An ideal linear
V-to-I with the corner spread of this circuit (centre and slope at ss 0.90 and 0.90 times those
at tt, at ff 1.07 and 1.06 times), searched over centre 40 to 130 uA and slope 60 to
240 uA/V with the ss span at least 200 MHz and the ff top at most 453 MHz, gives at best
-44.3 dBc at ff_1v98_85c (centre 50 uA, 110 uA/V). At ss_1v62_85c no linear centre and slope
reaches -52 dBc with a span of 200 MHz. The ring has no stretch straight enough to hold the ss
span, because its slope peaks near 21 uA at tt and falls by half from 40 to 100 uA. The noise also
rises: the follower bias sources and the 1:4 output mirrors enter the ring current directly. Over the grid the third harmonic misses at 33 of the 44
composed points, the ss span at 2 and the ff top at 2 (469.9 MHz at ff_1v98_m40c).


Way B: a key that follows the resistor, and a fixed floor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The key and the floor were taken off the supply. The floor is a fixed copy of IREF, so it no longer
grows with heat (tt_1v80_85c) nor vanishes cold. The key compares a current referenced to
res_high_po against the same 5.85 uA share of IREF: an nfet four times the IREF diode, with its
gate on the IREF diode and a res_high_po under its source, carries the difference of the two gate
voltages over the resistor. That current rises with temperature and with low resistance, so the
key turns on at ff_1v98_85c and stays off at typical and slow silicon at 85 C and 1.98 V, where the
former key took back span. The excess in the key diode is 0.42 uA at ff_1v98_85c, so the gain
return tails copy it 35 times each.

.. list-table:: Way B, changes from the committed transconductor
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - change and reason
   * - XNTP, XNTN
     - nfet_01v8
     - 58 / 1 (was 64.5)
     - tails 10% smaller, so the pair compresses more against the expansion at ss and 85 C
   * - XRDEG
     - res_high_po
     - 0.69 / 18 (was 19.8)
     - more swing, for the ss span with the fixed floor
   * - XPFLOOR, XRFLOOR, XNFLOOR, XPKEY
     - 
     - removed
     - the floor branch across the supply and its copy into the key
   * - XNFB, XPFB
     - nfet_01v8, pfet_01v8
     - 18.2 / 1, 4 / 1
     - 10 uA copy of IREF into a pmos diode
   * - XPFP, XPFN
     - pfet_01v8
     - 3.6 / 1 (was 3, from the floor diode)
     - fixed floor into each ring, 9.0 uA at tt_1v80_27c, 9.1 uA at ff_1v98_m40c and 9.3 uA at
       ff_1v98_85c
   * - XNKR, XRKR
     - nfet_01v8, res_high_po
     - 72.8 / 1, 0.69 / 30
     - key reference: 4.7, 5.2, 5.6 and 6.2 uA at tt_1v80_m40c, tt_1v80_27c, tt_1v80_85c and
       ff_1v98_85c, 5.2 uA at ss_1v98_85c and 5.1 uA at ff_1v98_85c with high resistors
   * - XPKD, XPKEY
     - pfet_01v8
     - 4 / 1, 4 / 1
     - 1:1 copy of the reference into the key node
   * - XNOFF
     - nfet_01v8
     - 10.65 / 1 (was 10.5)
     - 5.85 uA offset, between tt and ff at 85 C
   * - XNAUXTP, XNAUXTN
     - nfet_01v8
     - 35 / 1 each (was 1)
     - gain of 35 on the key diode's excess

The input pair, loads, output mirrors, key diode and gain return pair are unchanged.


Composed over the grid:

.. list-table:: Way B, worst of 45 points
   :header-rows: 1

   * - figure
     - worst
     - point
   * - third harmonic
     - -40.0 dBc
     - ff_1v98_m40c
   * - fifth harmonic
     - -57.3 dBc
     - ff_1v98_27c
   * - span
     - 192.7 MHz
     - ff_1v62_85c
   * - lowest frequency
     - 35.2 MHz
     - ff_1v98_m40c
   * - highest frequency
     - 436.3 MHz
     - ff_1v80_85c
   * - least ring current
     - 11.3 uA
     - ss_1v62_m40c_low_rc
   * - centre current
     - 103.5 uA
     - ff_1v98_85c
   * - supply current
     - 329.4 uA
     - ff_1v98_85c
   * - input-referred noise
     - 286.6 uV rms
     - ff_1v98_85c

.. list-table:: Way B, points that miss each screen
   :header-rows: 1

   * - screen
     - points missed
     - worst
   * - span at least 200 MHz
     - 2
     - 192.7 MHz at ff_1v62_85c
   * - lowest frequency at least 60 MHz
     - 13
     - 35.2 MHz at ff_1v98_m40c
   * - highest frequency at most 453 MHz
     - 0
     - none
   * - third harmonic at most -52 dBc
     - 14
     - -40.0 dBc at ff_1v98_m40c

The input-referred noise is 166, 180 and 287 uV rms at tt, ss and ff, and the supply current 237,
226 and 329 uA.

Way B fails, but it shows where the key's cause lies. The fixed floor repairs the points that the
former floor broke when hot: tt_1v80_85c goes from -43.0 to -83.2 dBc. Keyed by the resistor, the
gain return turns off at ss_1v98_85c and tt_1v98_85c, where the span comes back to 287 and
332 MHz, and at ff_1v98_27c, where the former key turned on with the supply and gave -44.1 dBc,
it stays off and gives -56.9 dBc. It fails where the need for the key does not follow the
resistor. ff_1v98_85c with high
resistors needs the key (-52.6 dBc with the former key, -41.9 dBc without it) while its resistor
reads like typical silicon, and ff_1v62_85c with low resistors must not have it (-58.7 dBc with the
former key off, -42.6 dBc with the new key on). The key's cause is the fast ring at high supply, so
it must follow the supply as well as fast silicon, and the resistor is the wrong reference for it.

The fixed floor is too small where the fast ring meets a high supply cold. At ff_1v98_m40c the least
ring current falls from 16.4 to 12.8 uA, the ring's low end bends, and the point gives -40.0 dBc
and 35.2 MHz. The former floor, which follows the supply less both thresholds, held that point at
-70.8 dBc. A larger fixed floor costs the ss span: from 6.8 to 9.0 uA (at tt_1v80_27c) it took ss_1v62_85c from 205.7
to 198.6 MHz and lifted the ss low-resistor crossing only from 39.6 to 47.9 MHz. The floor must
therefore be large cold on fast silicon at high supply and small hot on slow silicon, which neither
a fixed copy of IREF nor the former floor gives. The slow points at 85 C and low supply
(ss_1v62_85c, tt_1v62_85c) stay 3 to 4 dB short of -52 dBc, as in the baseline, because the hot
slow ring expands more than the pair compresses there.


The points added to the grid since this way was first composed show the same two causes. The fixed
floor leaves the fast ring low at 27 C and cold (42.0 MHz at ff_1v80_m40c, 55.1 MHz at
ff_1v80_27c, 56.4 MHz at tt_1v98_27c), and the resistor key misses ff_1v80_85c with high resistors
(-44.8 dBc), where the baseline's key also missed (-46.5 dBc). It lifts tt_1v80_85c with high
resistors from -44.3 to -77.2 dBc. Way B passes every screen at 21 of the 45 points, the baseline
at 11.

The first sizing of this way (tails 64.5 um, floor 6.8 uA, degeneration 18 um) gave the same
pattern on the 30 points that had a curve at the time: -41.2 dBc at ff_1v62_85c, 192.5 MHz at
ss_1v62_85c and 49.1 MHz at the ss low-resistor crossing.


Way C: a floor referenced to the degeneration resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every way above misses the lowest frequency at the cold points with low resistors, where the
pair's swing per volt is largest and the least ring current smallest. In this way the floor into
each ring follows the same resistor as the swing. The IREF diode's voltage is held across a
res_high_po of the degeneration's type and width, and its current is copied into both rings, so
the floor rises with low resistance and falls with heat, where the former floor rose.

XNVR carries 5 uA from IREF at the IREF diode's current density, so its gate-source voltage is
the IREF diode's. XNVF closes a loop that holds XNVR's gate, the top of XRV, at that voltage, and
carries XRV's current into the diode XPVD, which XPFP and XPFN copy into the rings. With no current in
the loop XNVR is off, so its drain rises and turns XNVF on, which should leave no state without
current. The committed floor branch across the supply stays for the key only, so the key,
its offset and the gain return pair are unchanged, as are the tails, the pair and the degeneration.

.. list-table:: Way C, changes from the committed transconductor
   :header-rows: 1

   * - device
     - type
     - W / L (um)
     - change and reason
   * - XPFP, XPFN
     - pfet_01v8
     - 3 / 1
     - removed from the floor diode, which now feeds the key alone
   * - XNFB, XPFB
     - nfet_01v8, pfet_01v8
     - 18.2 / 1, 4 / 1
     - 10 uA copy of IREF into a pmos diode
   * - XPVB
     - pfet_01v8
     - 2 / 1
     - 5 uA into XNVR
   * - XNVR
     - nfet_01v8
     - 9.1 / 1
     - half the IREF diode at half its current, so it copies the IREF diode's voltage onto XRV
   * - XNVF
     - nfet_01v8_lvt
     - 10 / 1
     - closes the loop and carries the resistor current, lvt so that XNVR's drain (XRV's voltage
       plus XNVF's gate-source voltage) leaves XPVB its headroom at 1.62 V and -40 C
   * - XRV
     - res_high_po
     - 0.69 / 238
     - the degeneration's type and width, about 5.8 uA at tt_1v80_27c (the floor over the copy ratio)
   * - XPVD
     - pfet_01v8_lvt
     - 5 / 1
     - diode of the resistor current, lvt so that XNVF keeps its drain-source voltage at 1.62 V
   * - XPFP, XPFN
     - pfet_01v8_lvt
     - 3.8 / 1
     - 0.76 copies into each ring, the largest floor with which ss_1v62_m40c keeps 200 MHz of span

Composed over the grid:

.. list-table:: Way C, worst of 45 points
   :header-rows: 1

   * - figure
     - worst
     - point
   * - third harmonic
     - -42.1 dBc
     - tt_1v98_27c
   * - fifth harmonic
     - -59.1 dBc
     - ff_1v98_m40c
   * - span
     - 162.8 MHz
     - ss_1v98_85c
   * - lowest frequency
     - 46.0 MHz
     - tt_1v98_m40c_low_rc
   * - highest frequency
     - 438.7 MHz
     - ff_1v98_m40c
   * - least ring current
     - 13.1 uA
     - ss_1v62_m40c_low_rc
   * - centre current
     - 105.4 uA
     - ff_1v98_85c
   * - supply current
     - 362.0 uA
     - ff_1v98_85c
   * - input-referred noise
     - 352.2 uV rms
     - ff_1v98_85c_high_rc

.. list-table:: Way C, points that miss each screen
   :header-rows: 1

   * - screen
     - points missed
     - worst
   * - span at least 200 MHz
     - 8
     - 162.8 MHz at ss_1v98_85c
   * - lowest frequency at least 60 MHz
     - 8
     - 46.0 MHz at tt_1v98_m40c_low_rc
   * - highest frequency at most 453 MHz
     - 0
     - none
   * - third harmonic at most -52 dBc
     - 18
     - -42.1 dBc at tt_1v98_27c

Its input-referred noise is 182, 197 and 296 uV rms at tt, ss and ff (baseline 180, 194 and
299 uV), and its supply current 255, 239 and 362 uA, 26, 28 and 15 uA above the baseline. The
added current at tt lies within the 0.22 mA left under the limit.

The floor of each ring was measured as the change of the centre current against the same netlist
with the floor copies cut to 0.42 um (gm_dc at the nine points below), scaled to the full copies:

.. list-table:: Way C, floor against swing (currents in uA, frequencies in MHz)
   :header-rows: 1

   * - point
     - floor
     - swing
     - least, baseline
     - least, way C
     - lowest, baseline
     - lowest, way C
   * - ss_1v62_m40c
     - 4.2
     - 50.7
     - 16.0
     - 20.2
     - 65.3
     - 79.7
   * - ss_1v62_m40c_low_rc
     - 5.6
     - 59.2
     - 7.5
     - 13.1
     - 33.0
     - 54.7
   * - tt_1v80_27c
     - 4.4
     - 53.5
     - 19.0
     - 21.7
     - 70.5
     - 82.5
   * - tt_1v80_m40c_low_rc
     - 5.5
     - 60.5
     - 8.9
     - 14.1
     - 33.3
     - 56.0
   * - tt_1v80_85c
     - 4.0
     - 46.8
     - 32.6
     - 33.4
     - 120.9
     - 124.1
   * - ss_1v62_85c
     - 3.7
     - 46.8
     - 24.2
     - 26.9
     - 110.0
     - 121.0
   * - ff_1v62_m40c
     - 5.1
     - 59.3
     - 8.7
     - 14.2
     - 36.6
     - 63.0
   * - ff_1v98_m40c
     - 5.3
     - 59.4
     - 16.4
     - 19.0
     - 46.4
     - 54.6
   * - ff_1v98_85c
     - 4.6
     - 34.2
     - 74.6
     - 71.2
     - 226.3
     - 213.8

(The swing is way C's centre current less its least current.)

Way C fails. The floor keeps its ratio to the swing over the resistor corner (8.3% at
ss_1v62_m40c, 9.5% there with low resistors), but the least current is the centre plus the floor
less the swing, and the centre, set by IREF through the tails, does not follow the resistor. From
high to low resistors at ss_1v62_m40c the swing grows by 8.5 uA and the floor by 1.4 uA, so the
least current still falls from 20.2 to 13.1 uA, and the cold points with low resistors reach 46.0
to 61.3 MHz against 33.0 to 37.3 MHz in the baseline. Only tt_1v62_m40c_low_rc passes 60 MHz.

No sizing of this way meets both ends. A constant added to the baseline's currents at
ss_1v62_m40c_low_rc gives 53 MHz for 5 uA and 70 MHz for 10 uA, so about 8 uA more is needed
there, while ss_1v62_m40c keeps 200 MHz of span only up to about 4.5 uA (199 MHz for 5 uA), and
ss_1v62_27c already falls from 204.2 to 194.1 MHz with this floor. A floor proportional to the
resistor's conductance changes by only its corner ratio (about 1.3 here) between those points,
so 8 uA more at the low corner needs about 27 uA at the high one. A floor that followed the
resistor more steeply, such as the excess of the resistor current over a fixed share of IREF,
would bring Vgs and resistor spread into the lowest frequency of typical and fast silicon, and
was not tried.

The other misses are the baseline's. The key, which still follows the supply less both
thresholds, leaves the third harmonic at -42.1 dBc at tt_1v98_27c and -43.0 dBc at tt_1v80_85c, and
18 points miss -52 dBc. The fast ring at 1.80 V stays low cold and at 27 C (51.0 MHz at
ff_1v80_m40c, 56.5 MHz at ff_1v80_27c), and the span misses at 8 points, ss_1v62_27c and
ss_1v62_85c among them. Way C passes every screen at 18 of the 45 points.

One sizing was composed (floor copies 3.8 um). Neither the loop's stability nor its start from a
supply ramp was simulated.


None of the three ways meets the grid, so the committed transconductor is unchanged.

Ring-side ways to a straight tuning
-----------------------------------

The ways below act on the ring alone. Each was screened on the composition of
the ring-alone curve with the transconductor's currents at the nine knots, at a
subset of the operating-range grid, first on the ss span (at least 200 MHz at
the ss points), the lowest frequency at the cold points (at least 60 MHz) and
the ff top (at most 453 MHz), then on the third harmonic (at most -52 dBc at
every point). Nothing here was drawn, and no converter bench was run on it.

Method
~~~~~~

The committed ring schematic has no wire loads since the ring was drawn, so it
is far faster than the drawn ring. The curve bench gave these frequencies:

.. list-table:: Committed schematic against the extracted ring (MHz)
   :header-rows: 1

   * - Point
     - ICTL (uA)
     - Schematic
     - Extracted
   * - ff_1v98_85c
     - 110, 75, 29
     - 906, 681, 149
     - 350, 228, 68
   * - ss_1v62_m40c
     - 110, 75, 29
     - 529, 456, 265
     - 268, 215, 107

Every variant was therefore made from the extracted netlist of the drawn ring
(commit 12519eb), with the listed devices changed in width or model
and every extracted capacitance kept. The widths of each device's fingers were
scaled together, with their junction areas and perimeters. A resized bias
device keeps the wire capacitance of the drawn one.

The curve is a copy of the curve bench that sweeps 24 currents from 230 to
3 uA. On the drawn ring it composes to -57.7 and -54.0 dBc at ss_1v62_m40c
and ff_1v98_85c against -57.5 and -54.7 dBc from the full 42-point sweep, with
the same span, lowest and highest frequency to 1 MHz. The transconductor is the
committed catro_gm with the fast-corner key and the gain return pair removed
(XPKEY, XNOFF, XNKEY, XNAUXP, XNAUXN, XNAUXTP, XNAUXTN), and its gm_dc
currents were taken with the drawn ring's 10/1 bias diode for every variant.
C1G below, simulated with its own bias sizes, composed within 1 MHz of C1's
curves with the currents scaled by 1.05, and its third harmonic within 0.2 dB
at ff_1v98_85c and 1.4 dB at ss_1v62_m40c, so a changed mirror ratio was
screened by scaling the currents.

Without the key the transconductor draws 224.6 uA at tt_1v80_27c against
228.6 uA (gm_dc at zero input), and 246.9 uA against 347.1 uA at ff_1v98_85c.
The transconductor's input-referred noise was not measured for these screens.
The key's gain return pair raised it at ff from 169 to 299 uV (Budgets), so
a way without the key is expected to lower it there, and a ring-side gain
leaves the transconductor unchanged.

Without the key the drawn ring gives -81.5 dBc at ss_1v98_85c and -62.7 dBc
at tt_1v80_85c, against -45.2 and -43.0 dBc with it, while ff_1v98_85c falls
from -54.7 to -40.2 dBc. At those points only the dome at fast silicon and
high supply is left for the ring to remove.

The subset is ss_1v62_m40c, ff_1v98_85c, tt_1v80_27c, ss_1v98_85c,
tt_1v80_85c, tt_1v98_85c_high_rc, ff_1v62_m40c and the six cold points with
low resistors and capacitors (ss and tt at 1.62, 1.80 and 1.98 V).

Variants
~~~~~~~~

.. list-table:: Ring variants (widths and lengths in um, starving currents as multiples of ICTL)
   :header-rows: 1

   * - Variant
     - XNDIODE, XNBIAS, XPDIODE
     - Switches (XN, XP)
     - Starving nfet, pfet
   * - drawn
     - 10/1, 15/1, 48/0.5
     - nfet_01v8_lvt 1.26/0.15, pfet_01v8 3.78/0.15
     - 1, 1
   * - C1
     - 12/1, 18/1, 19.2/0.5
     - as drawn
     - 0.83, 2.5
   * - C1G
     - 11.43/1, 18/1, 19.2/0.5
     - as drawn
     - 0.875, 2.63
   * - C1S
     - as C1
     - nfet_01v8 1.26/0.15, pfet as drawn
     - 0.83, 2.5
   * - C1SW
     - as C1
     - nfet_01v8 1.68/0.15, pfet as drawn
     - 0.83, 2.5
   * - C1W
     - as C1
     - nfet_01v8_lvt 1.89/0.15, pfet_01v8 5.67/0.15
     - 0.83, 2.5
   * - C1SW2
     - as C1
     - nfet_01v8 1.89/0.15, pfet_01v8 5.67/0.15
     - 0.83, 2.5
   * - B6
     - 10/1, 15/1, 16/0.5
     - nfet as drawn, pfet_01v8_hvt 3.78/0.15
     - 1, 3

The starving devices themselves (10/1 nfets, 32/0.5 pfets) and the tap buffers
are as drawn in every variant.

A ring without a key
~~~~~~~~~~~~~~~~~~~~

.. list-table:: First screen, no key (hd3 in dBc, span, lowest and highest in MHz)
   :header-rows: 1

   * - Variant
     - ss_1v62_m40c hd3, span, lowest, highest
     - ff_1v98_85c hd3, span, lowest, highest
   * - drawn
     - -57.5, 210, 65, 275
     - -40.2, 372, 57, 429
   * - C1
     - -61.8, 203, 64, 267
     - -51.9, 353, 80, 433
   * - C1G
     - -62.0, 208, 67, 275
     - -54.0, 364, 85, 449
   * - C1S
     - -60.0, 187, 60, 247
     - -55.1, 338, 91, 428
   * - C1SW
     - -69.4, 183, 56, 239
     - -70.8, 322, 81, 402
   * - C1W
     - -90.0, 182, 48, 231
     - -45.1, 269, 59, 327
   * - C1SW2
     - -69.5, 171, 46, 217
     - -52.6, 277, 64, 341
   * - B6
     - -52.2, 180, 60, 240
     - -64.3, 336, 95, 431

A regular-vt nfet switch (C1S, C1SW) or an hvt pfet switch (B6) removes the
dome at ff, down to -70.8 dBc, but slows the ss ring at its top, where the
switches and not the starving current set the edges, so the ss span falls to
180 to 187 MHz. Wider switches (C1W, C1SW2) load the ring nodes more than they
add drive and are slower at every corner, and the wider lvt nfet brings the
dome back (-45.1 dBc). C1's mirror (pfets at three times the nfets) keeps the
ss ring fast and moves the ff dome mostly out of the ff range. At 0.83 times
ICTL it misses -52 dBc at ff by 0.1 dB, and at 0.875 times (C1G) it meets it
with the ff top 4 MHz under its limit.

.. list-table:: C1G over the subset, no key
   :header-rows: 1

   * - Point
     - hd3 (dBc)
     - Span (MHz)
     - Lowest (MHz)
     - Highest (MHz)
     - Least current (uA)
   * - ss_1v62_m40c
     - -60.6
     - 207
     - 67
     - 274
     - 16.8
   * - ff_1v98_85c
     - -53.8
     - 364
     - 85
     - 449
     - 26.2
   * - tt_1v80_27c
     - -52.0
     - 300
     - 85
     - 386
     - 20.0
   * - ss_1v98_85c
     - -52.6
     - 256
     - 128
     - 384
     - 32.1
   * - tt_1v80_85c
     - -52.5
     - 295
     - 107
     - 403
     - 25.2
   * - tt_1v98_85c_high_rc
     - -60.4
     - 289
     - 124
     - 413
     - 33.7
   * - ff_1v62_m40c
     - -54.3
     - 334
     - 42
     - 376
     - 9.1
   * - ss_1v62_m40c_low_rc
     - -93.7
     - 249
     - 35
     - 284
     - 7.9
   * - ss_1v80_m40c_low_rc
     - -58.6
     - 290
     - 37
     - 328
     - 8.5
   * - ss_1v98_m40c_low_rc
     - -52.4
     - 322
     - 40
     - 361
     - 10.6
   * - tt_1v62_m40c_low_rc
     - -63.9
     - 286
     - 40
     - 327
     - 8.5
   * - tt_1v80_m40c_low_rc
     - -54.3
     - 330
     - 38
     - 368
     - 9.3
   * - tt_1v98_m40c_low_rc
     - -56.9
     - 358
     - 40
     - 398
     - 11.9

The C1G figures are C1's curves composed with currents scaled by 1.05, except
at ss_1v62_m40c and ff_1v98_85c (C1G simulated). C1G meets the ss span (207 MHz
at ss_1v62_m40c) and the ff top (449 MHz at ff_1v98_85c) with almost no margin,
sits on the third-harmonic limit (-51.97 dBc at tt_1v80_27c), and fails the
lowest frequency at every cold point with low resistors (35 MHz at
ss_1v62_m40c_low_rc) and at ff_1v62_m40c (42 MHz). The drawn ring with the key
fails those points too (33 MHz at ss_1v62_m40c_low_rc). They are set by the
transconductor's modulation depth, which reaches 0.89 there against 0.76 at
ss_1v62_m40c, so the slow ring gets 7.5 to 11.3 uA. No
ring curve that passes through the origin lifts them, and a fixed current added
to ICTL (8 to 10 uA on C1) lifts them to 62 to 69 MHz but cuts the ss span to
184 to 188 MHz and takes the ff top to 451 to 456 MHz, as the floor attempts
recorded before. A ring of C1G's kind
draws 397.5 uA at 72.5 uA of ICTL at tt_1v80_27c against 386.3 uA for the
drawn ring, 11 uA more for each ring.

C1G over the grid
~~~~~~~~~~~~~~~~~

C1G, the best ring without a key on the subset, was composed at all 45 grid
points, as C1's curves with the currents scaled by 1.05.

.. list-table:: C1G over the grid, no key
   :header-rows: 1

   * - Point
     - hd3 (dBc)
     - hd5 (dBc)
     - Span (MHz)
     - Lowest (MHz)
     - Highest (MHz)
   * - ss_1v62_m40c
     - -60.6
     - -90.6
     - 207
     - 67
     - 274
   * - ss_1v62_27c
     - -56.3
     - -116.9
     - 203
     - 97
     - 299
   * - ss_1v62_85c
     - -51.4
     - -97.7
     - 194
     - 123
     - 317
   * - ss_1v80_m40c
     - -56.1
     - -100.4
     - 239
     - 75
     - 314
   * - ss_1v80_27c
     - -52.6
     - -106.6
     - 236
     - 103
     - 339
   * - ss_1v80_85c
     - -50.2
     - -88.8
     - 230
     - 127
     - 357
   * - ss_1v98_m40c
     - -52.7
     - -113.7
     - 267
     - 79
     - 346
   * - ss_1v98_27c
     - -52.8
     - -105.5
     - 263
     - 105
     - 368
   * - ss_1v98_85c
     - -52.6
     - -81.5
     - 256
     - 128
     - 384
   * - tt_1v62_m40c
     - -59.3
     - -81.7
     - 259
     - 62
     - 320
   * - tt_1v62_27c
     - -53.9
     - -89.2
     - 260
     - 88
     - 349
   * - tt_1v62_85c
     - -49.5
     - -106.5
     - 256
     - 112
     - 368
   * - tt_1v80_m40c
     - -54.3
     - -90.5
     - 298
     - 62
     - 360
   * - tt_1v80_27c
     - -52.0
     - -86.7
     - 300
     - 85
     - 386
   * - tt_1v80_85c
     - -52.5
     - -87.0
     - 295
     - 107
     - 403
   * - tt_1v98_m40c
     - -55.6
     - -82.6
     - 327
     - 61
     - 388
   * - tt_1v98_27c
     - -58.3
     - -79.5
     - 323
     - 85
     - 409
   * - tt_1v98_85c
     - -62.0
     - -82.1
     - 314
     - 107
     - 421
   * - ff_1v62_m40c
     - -54.3
     - -84.1
     - 334
     - 42
     - 376
   * - ff_1v62_27c
     - -50.5
     - -79.7
     - 343
     - 62
     - 405
   * - ff_1v62_85c
     - -51.1
     - -78.9
     - 342
     - 81
     - 423
   * - ff_1v80_m40c
     - -54.3
     - -74.0
     - 374
     - 37
     - 411
   * - ff_1v80_27c
     - -60.6
     - -73.6
     - 374
     - 59
     - 433
   * - ff_1v80_85c
     - -66.8
     - -72.3
     - 366
     - 79
     - 445
   * - ff_1v98_m40c
     - -66.5
     - -66.9
     - 387
     - 41
     - 429
   * - ff_1v98_27c
     - -57.0
     - -67.2
     - 377
     - 64
     - 442
   * - ff_1v98_85c
     - -53.8
     - -68.6
     - 364
     - 85
     - 449
   * - ss_1v62_m40c_low_rc
     - -93.7
     - -75.8
     - 249
     - 35
     - 284
   * - ss_1v80_m40c_low_rc
     - -58.6
     - -77.3
     - 290
     - 37
     - 328
   * - ss_1v98_m40c_low_rc
     - -52.4
     - -74.3
     - 322
     - 40
     - 361
   * - tt_1v62_m40c_low_rc
     - -63.9
     - -77.1
     - 286
     - 40
     - 327
   * - tt_1v80_m40c_low_rc
     - -54.3
     - -82.4
     - 330
     - 38
     - 368
   * - tt_1v98_m40c_low_rc
     - -56.9
     - -72.8
     - 358
     - 40
     - 398
   * - tt_1v62_85c_high_rc
     - -50.2
     - -99.2
     - 232
     - 131
     - 363
   * - tt_1v80_85c_high_rc
     - -52.9
     - -88.9
     - 269
     - 127
     - 396
   * - tt_1v98_85c_high_rc
     - -60.4
     - -89.5
     - 289
     - 124
     - 413
   * - ff_1v62_85c_high_rc
     - -52.0
     - -88.2
     - 280
     - 130
     - 409
   * - ff_1v80_85c_high_rc
     - -60.9
     - -84.4
     - 306
     - 120
     - 426
   * - ff_1v98_85c_high_rc
     - -68.7
     - -74.0
     - 308
     - 118
     - 426
   * - sf_1v80_27c
     - -60.6
     - -81.6
     - 285
     - 78
     - 363
   * - sf_1v62_m40c
     - -77.4
     - -85.3
     - 242
     - 55
     - 297
   * - sf_1v98_85c
     - -68.3
     - -80.7
     - 297
     - 100
     - 397
   * - fs_1v80_27c
     - -46.9
     - -102.0
     - 312
     - 92
     - 404
   * - fs_1v62_m40c
     - -53.9
     - -93.5
     - 272
     - 67
     - 339
   * - fs_1v98_85c
     - -51.0
     - -80.4
     - 328
     - 113
     - 442

C1G meets the ff top at every point (448.7 MHz at ff_1v98_85c against 453 MHz)
and the ss span everywhere except ss_1v62_85c (194 MHz), and fails 20 of the 45
points. The third harmonic misses at nine of them, worst -46.9 dBc at
fs_1v80_27c, then -49.5 dBc at tt_1v62_85c, -50.2 dBc at ss_1v80_85c and
tt_1v62_85c_high_rc, -50.5 dBc at ff_1v62_27c, -51.0 dBc at fs_1v98_85c,
-51.1 dBc at ff_1v62_85c, -51.4 dBc at ss_1v62_85c and -51.97 dBc at
tt_1v80_27c. The hot points at 1.62 V are better than the drawn ring without
the key (-47.7 dBc at ss_1v62_85c) but still outside. The fifth harmonic is at
most -66.9 dBc (ff_1v98_m40c), far below the third. The lowest frequency misses
at 11 points: the six cold points with low resistors (35 to 40 MHz), fast
silicon at -40 C (37 to 42 MHz), sf_1v62_m40c (55 MHz) and ff_1v80_27c
(59 MHz). fs silicon misses the third harmonic at 27 C and 85 C (fs_1v80_27c
and fs_1v98_85c), where the weak pfet switch meets pfets starved at 2.6 times
ICTL, and neither point was in the subset. C1G therefore does not meet the grid and
is not a candidate by itself.

Ring-referenced bias
~~~~~~~~~~~~~~~~~~~~

A replica ring, locked to the sample clock, sets one gain from ICTL to every
starving device of both rings, so that a ring at the transconductor's
zero-input current runs at a target frequency at every point. The composition
closes the loop exactly: the knot currents are scaled by the gain that puts the
ring's own curve at the target at the mean zero-input current, which scales
centre and swing together. A fixed current can be added to ICTL ahead of the
gain (a floor from IREF). The replica's mismatch to the rings, the wire loads
that do not scale with a replica's widths, and the loop's own error are not in
these figures.

.. list-table:: Loop closed over the grid (worst figures, with their points)
   :header-rows: 1

   * - Ring, target, floor
     - hd3 (dBc)
     - hd5 (dBc)
     - Span (MHz)
     - Lowest (MHz)
     - Highest (MHz)
   * - drawn, 220 MHz, none
     - -40.3, ff_1v98_27c
     - -65.0, ff_1v80_m40c
     - 192.5, ss_1v62_85c
     - 24.7, ff_1v80_m40c
     - 387.0, ff_1v98_85c
   * - drawn, 240 MHz, 6 uA
     - -41.1, ff_1v98_85c
     - -66.2, ff_1v80_m40c
     - 178.2, ss_1v62_85c
     - 43.3, ff_1v80_m40c
     - 402.7, ff_1v98_85c
   * - drawn, 242 MHz, 6 uA
     - -41.1, ff_1v98_85c
     - -66.1, ff_1v80_m40c
     - 178.4, ss_1v62_85c
     - 43.8, ff_1v80_m40c
     - 405.2, ff_1v98_85c
   * - C1, 220 MHz, none
     - -44.4, ff_1v98_85c
     - -63.5, ff_1v98_m40c
     - 185.1, ss_1v62_85c
     - 27.8, ff_1v80_m40c
     - 361.5, ff_1v98_m40c
   * - C1SW, 220 MHz, none
     - -48.9, fs_1v80_27c
     - -64.9, ff_1v98_27c
     - 177.3, ss_1v62_85c
     - 33.6, ff_1v80_m40c
     - 344.9, ff_1v98_m40c
   * - C1SW, 230 MHz, 8 uA
     - -52.3, fs_1v80_27c
     - -68.3, ff_1v98_27c
     - 159.5, ss_1v62_85c
     - 57.2, ff_1v98_m40c
     - 347.2, ff_1v98_m40c
   * - C1SW, 240 MHz, 6 uA
     - -51.6, fs_1v80_27c
     - -69.2, ff_1v98_85c
     - 166.0, ss_1v62_85c
     - 55.6, ff_1v98_m40c
     - 362.8, ff_1v98_m40c
   * - C1SW, 242 MHz, 6 uA
     - -51.7, fs_1v80_27c
     - -69.3, ff_1v98_85c
     - 166.2, ss_1v62_85c
     - 56.2, ff_1v98_m40c
     - 365.3, ff_1v98_m40c

.. list-table:: Loop closed over the grid (points failing each screen, loop gain)
   :header-rows: 1

   * - Ring, target, floor
     - Points
     - hd3
     - Span
     - Lowest
     - Highest
     - Any
     - Gain at tt_1v80_27c
     - Highest gain
   * - drawn, 220 MHz, none
     - 45
     - 18
     - 1
     - 26
     - 0
     - 33
     - 0.78
     - 1.16, ss_1v62_m40c
   * - drawn, 240 MHz, 6 uA
     - 45
     - 16
     - 2
     - 12
     - 0
     - 24
     - 0.80
     - 1.23, ss_1v62_m40c
   * - drawn, 242 MHz, 6 uA
     - 45
     - 17
     - 2
     - 11
     - 0
     - 23
     - 0.81
     - 1.25, ss_1v62_m40c_low_rc
   * - C1, 220 MHz, none
     - 45
     - 6
     - 2
     - 18
     - 0
     - 23
     - 0.77
     - 1.25, ss_1v62_m40c_low_rc
   * - C1SW, 220 MHz, none
     - 45
     - 2
     - 4
     - 16
     - 0
     - 21
     - 0.90
     - 1.50, ss_1v62_m40c_low_rc
   * - C1SW, 230 MHz, 8 uA
     - 45
     - 0
     - 10
     - 1
     - 0
     - 11
     - 0.86
     - 1.45, ss_1v62_m40c_low_rc
   * - C1SW, 240 MHz, 6 uA
     - 45
     - 1
     - 5
     - 2
     - 0
     - 8
     - 0.94
     - 1.60, ss_1v62_m40c
   * - C1SW, 242 MHz, 6 uA
     - 45
     - 2
     - 5
     - 1
     - 0
     - 7
     - 0.95
     - 1.62, ss_1v62_m40c


Every figure above covers all 45 grid points. The loop fixes each ring's
centre current at the target, so the span follows the transconductor's
modulation depth, which falls with heat (0.75 at ss_1v62_m40c, 0.65 at
ss_1v62_85c). The hot ss points therefore lose span under every setting
(166 MHz at ss_1v62_85c for C1SW at 240 MHz with 6 uA), which the subset did
not show. The loop gives fast silicon less current, which moves ff into the
convex low end of any ring with lvt nfet switches, so the drawn ring and C1
lose ff (-40.3 to -41.1 dBc and -44.4 dBc). C1SW keeps ff straight, and its worst third
harmonic is at fs_1v80_27c (-51.6 dBc at 240 MHz with 6 uA). Without a floor
the cold points with low resistors and fast silicon at -40 C stay at 34 to
42 MHz. A floor lifts them but costs span. No ring, target and floor meets all
four screens over the grid. The nearest, C1SW at 242 MHz with 6 uA, fails 7 of
45 points, 5 of them on the span (ss_1v62_85c, ss_1v62_27c and ss_1v80_85c
among them, and tt_1v62_85c with high resistors). The span is counted at every
point here, where the subset counted it at the ss points only.

The replica's current was not simulated. A full-size copy of the ring cell
would add about 0.28 mA. A quarter-width replica run at a quarter of the
current would add about 0.07 mA by that figure, plus the frequency detector,
against the 0.22 mA left under the 1.5 mA limit. With the loop the rings' own
current moves with the gain (0.94 at tt_1v80_27c for 240 MHz with 6 uA, so
about the same as today at typical, and 1.6 at ss_1v62_m40c). C1SW draws
359.1 uA at 72.5 uA of ICTL at tt_1v80_27c, 27 uA less than the drawn ring,
at 238 against 269 MHz. Neither the variable gain nor the frequency detector
was designed.

A replica loop would need these rows in both start-up configurations, at every
corner:

.. list-table:: Rows a ring-referenced bias would need
   :header-rows: 1

   * - Row
     - Holds
   * - replica start-up
     - the replica oscillates and the loop settles within the start-up window
       from a supply ramp with no initial condition, with the gain started
       where both rings run at the least current
   * - replica mode
     - 15 times the delay from a rise of the replica's T0 to the next rise of
       its T2, over its period, between 0.7 and 1.5, with a three-wave start
       of the replica that must fail it
   * - locked centre
     - each converter ring's zero-input frequency within its limits of the
       target after lock, because a replica in its third mode locks the rings
       at about a third of their current
   * - loop stability
     - the loop's step response settles without ringing at every point

What was run
~~~~~~~~~~~~

Ring curves (24 currents) of the drawn ring at ss_1v62_m40c and ff_1v98_85c,
and the drawn ring's baseline curves (full sweep) at all 45 points. The
committed schematic at ss_1v62_m40c and ff_1v98_85c. C1 and C1SW at all 45 grid
points. C1G, C1S, C1W, C1SW2 and B6 at ss_1v62_m40c and ff_1v98_85c only.
gm_dc without the key at 45 points, and with the key and without the floor
branch at the 13 points of the subset. The ring supply current at tt_1v80_27c
for the drawn ring, C1G and C1SW. The curve runs took 84 to 379 s each. No
start-up, mode, aperture, noise, span, dc or model run was made on any
variant, no variant was drawn, and the loop was composed only, never
simulated. The subset's other targets (200 and 230 MHz without floor) and the
transconductor without its floor branch were not composed over the grid.

Outcome of the ways
~~~~~~~~~~~~~~~~~~~

Six ways of four kinds were composed at all 45 grid points. None meets the
grid, so the committed design is unchanged and its misses stand in the
pending list with their worst points.

.. list-table:: Every way over the grid, composed (worst figure and its point)
   :header-rows: 1

   * - Way
     - Kind
     - Points passing every screen
     - hd3 (dBc)
     - Span (MHz)
     - Lowest (MHz)
     - Highest (MHz)
   * - committed design
     - floor and key across the supply
     - 11 of 45
     - -42.0, tt_1v98_27c
     - 158.9, ss_1v98_85c
     - 31.9, ff_1v80_m40c
     - 443.3, ff_1v98_85c
   * - A, flipped followers
     - V-to-I linearised by local feedback
     - 10 of 44
     - -44.1, ff_1v98_85c
     - 172.9, ss_1v62_85c
     - 42.7, ss_1v62_m40c_low_rc
     - 469.9, ff_1v98_m40c
   * - B, resistor key and fixed floor
     - key and floor that follow another quantity
     - 21 of 45
     - -40.0, ff_1v98_m40c
     - 192.7, ff_1v62_85c
     - 35.2, ff_1v98_m40c
     - 436.3, ff_1v80_85c
   * - C, floor from the degeneration resistor
     - key and floor that follow another quantity
     - 18 of 45
     - -42.1, tt_1v98_27c
     - 162.8, ss_1v98_85c
     - 46.0, tt_1v98_m40c_low_rc
     - 438.7, ff_1v98_m40c
   * - C1G without the key
     - ring that needs no key
     - 25 of 45
     - -46.9, fs_1v80_27c
     - 194, ss_1v62_85c
     - 35, ss_1v62_m40c_low_rc
     - 448.7, ff_1v98_85c
   * - C1SW, loop at 242 MHz with 6 uA
     - ring-referenced bias
     - 38 of 45
     - -51.7, fs_1v80_27c
     - 166.2, ss_1v62_85c
     - 56.2, ff_1v98_m40c
     - 365.3, ff_1v98_m40c

Way A leaves the ring's own curvature in the tuning and doubles the noise (up
to 414 uV). Way B restores the hot typical points and the span where the key
used to turn on, but fails where the need for the key does not follow the
resistor. Way C lifts the cold low-resistor points from 33 to 37 MHz to 46 to
61 MHz, because its floor follows the swing, but the centre does not. C1G
leaves the fs third harmonic and the cold lowest frequency outside. The replica
loop comes nearest, and fails on the span at the hot and low-supply ss points,
because it ties the span to the transconductor's modulation depth, which falls
with heat. At the cold low-resistor points the lowest frequency is 33 to
37 MHz in the committed design, 35 to 40 MHz with C1G, 38 to 56 MHz with ways
A and B and 46 to 61 MHz with way C. It is set there by the transconductor's
modulation depth, not by the ring, and only the loop with a floor lifts it
above 60 MHz, at the cost of span. The loop was
composed only, its replica, variable gain and detector were not designed, and
its six points still missed would need both a larger span at hot slow silicon
and a ring that stays straight at fs.

Slow-end aperture window too short for cold rings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first grid run measured the aperture at the slow end of ring P in a
window that held two periods at 60 MHz. At ff_1v62_m40c, ff_1v80_m40c and
ss_1v62_m40c_low_rc the slow ring ran at 32 to 37 MHz, so the window held
fewer than two rising crossings of T0, the offset could not be taken, and the
whole point gave no figures. The window now holds two periods at 30 MHz, and
those three points were run again (commit 6f41643) and give figures. The knots
and the span bench already timed each ring from all 30 tap crossings, so they
were not affected.
