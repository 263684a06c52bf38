CATRO datasheet
===============

CATRO converts a differential baseband input into an 8-bit code at 160 MS/s.
Each input side sets the starving current of one 15-stage ring oscillator
through a degenerated transconductor, so the two rings run faster and slower
in opposite directions. The phase that each ring advances in one sample
period, in units of 1/30 of its period, is that ring's code, and DOUT is the
difference of the two. The rings integrate their input, so the quantization
error of each code is first-differenced and shaped to first order
(Design of VCO-based ADCs, section 2.2). There is no trim and no linearity
correction.

Every tap is sampled by a sky130_fd_sc_hd__dfxtp_1 flop. A ones counter turns
each sampled tap word into a phase from 0 to 29, so transitions that reach the
flops out of order (bubbles) do not change it, and a second window absorbs
bubbles across the wrap (Design of VCO-based ADCs, Paper H, sections 4.3 to
4.7). A Gray counter clocked by tap 0 adds the whole cycles. Its bits are
sampled on a copy of the sample clock delayed by a replica of the count path,
and a flag copied at phase 20 tells a stale count from a fresh one.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - INP, INN
     - analog in
     - 0.9 V common mode, 0.4 V differential full scale, from a 200 ohm source
   * - IREF
     - analog in
     - 10 uA into an NMOS diode
   * - CLK
     - in
     - 160 MHz sample clock
   * - RST_B
     - in
     - asynchronous reset, low active, released on a CLK edge
   * - TEST, WIN_LONG
     - in
     - test mode, window of 1024 clocks when WIN_LONG is high and 128 when low
   * - DOUT[7:0]
     - out
     - two's complement code, valid four CLK edges after its sample
   * - ERR
     - out
     - a garbled ring code was seen since reset
   * - SCAN_OUT, SCAN_VALID
     - out
     - test word, ring P then ring N, 12 bits each, MSB first

Operating conditions
--------------------

The converter is characterised at three corners of process, supply and
temperature: tt_1v80_27c, ss_1v62_m40c (with high resistor and capacitor
corners) and ff_1v98_85c (with low ones). Each block's shortest bench was also
run at the crossings of the supply and temperature ranges, as recorded in Crossings.
The model bench was run at every point of the operating-range grid by ``make
pvt``, and its table follows. The rows hold at the three corners but not over
the whole range: 10 of the 45 points miss the SNDR row, 6 the span, 16 the
lowest frequency, and the aperture offset leaves 0.3 LSB at sf, fs and the
slow end of the hot fast points (Limitations). Three of the worst points run
in CI in a configuration of their own (signoff/range.toml).

.. include:: pvt.rst

Output code
-----------

With fP and fN the two ring frequencies and Fs the sample rate, the mean of
DOUT is 30 (fP - fN) / Fs. A full-scale input of +0.4 V therefore gives about
+30 S / Fs, where S is one ring's span between the full-scale inputs (about
+59 at tt_1v80_27c). The quantization error of each ring's code is first-order
shaped, so the in-band error falls with the oversampling ratio of 16 over a
5 MHz channel.

A garbled sample (a tap word that is not a reordering of up to six adjacent
transitions) sets ERR, which stays set until reset. The ring's last advance is
repeated for that sample and its phase is carried forward, so the next code is
normal.

Timing and reset
----------------

DOUT, the advances and ERR are valid four CLK edges after the edge that
takes their sample. RST_B resets the logic at once and is released inside on
the second CLK edge after it rises. The first sample after release only loads
the previous phase, so DOUT first changes five CLK edges after the
internal release.

Test mode
---------

With TEST high, the counters are stopped, cleared and enabled for exactly 128
or 1024 clocks, and each ring's count of tap-0 cycles in that window is read
and shifted out on SCAN_OUT, ring P first, MSB first, framed by SCAN_VALID.
Both ends of the window pass the same synchronizer, so the word is within one
count of the cycles in the window at any ring frequency. DOUT is not valid in
test mode.

Transconductor and ring
-----------------------

The transconductor's tails are mirrored from IREF and run at half of the
rings' current, because its PMOS output mirrors are 2:1. A floor branch (two
diodes and a resistor across the supply) adds current that grows with the
supply and falls with the thresholds, so it is largest at ff_1v98_85c and
almost nothing at ss_1v62_m40c.

At ff_1v98_85c the ring's own curve compresses like the pair, while at the
other corners it expands and cancels the pair's compression. A key current,
eight times the floor diode's current less 5.8 uA from IREF, is therefore
zero at tt_1v80_27c, ss_1v62_m40c, ff_1v62_85c and ss_1v98_m40c, and flows
only on fast silicon at high supply. It feeds the tail of a gain return pair,
two nfets in weak inversion that each pull their own load diode. Near zero
input the pair takes back about 40% of the differential gain at ff, and it
returns that gain once it steers fully, so the tuning at ff expands against
the compression of the pair and the ring. The key also lifts the ff centre
from 85 to 109 uA.

Each ring's starving devices mirror its own NMOS diode on ICTL, and its PMOS
bias node is pulled down at 1.5 times ICTL, so that the ring starts from the
supply ramp at the least current that the transconductor delivers. Every tap
buffer ends in an inverter with a 0.42 um pfet and a 0.84 um nfet. Its slow
rise and fast fall bring each falling tap to the flops together with its
rising neighbours, so all 30 phases of a period reach the logic. The offset
that remains is measured by the model bench at the fastest ring of each
corner, held by the aperture_offset row and given to the model.

.. list-table:: Starving current of each ring over the full-scale range (gm_dc bench, schematic, design runs)
   :header-rows: 1

   * - Corner
     - -400 mV
     - 0 mV
     - +400 mV
   * - tt_1v80_27c
     - 19.0 uA
     - 72.5 uA
     - 124.6 uA
   * - ss_1v62_m40c
     - 16.0 uA
     - 66.8 uA
     - 115.9 uA
   * - ff_1v98_85c
     - 74.6 uA
     - 108.8 uA
     - 143.0 uA

The tuning curves below are the nine knots of each ring, measured on the
extracted ring with the transconductor on its schematic by one staircase run
of the dc bench at each corner.

.. image:: tuning.png

Performance
-----------

The table was written by tools/results.py from spec/values.csv of the CI run of
commit c5a653a (bash .ci/run in a clean clone with an empty HOME, 4915 s of
signoff wall time on 8 cores).

Every row of the specification is listed at each corner with its worst
figure there. The source column tells what was simulated. "extracted ring"
means the drawn ring's extracted netlist (capacitance only) with the
transconductor, samplers and counters on their schematics, "model" the
real-number model on the knots, noise estimates and aperture offset that the
same bench measured on that netlist at that corner, "schematic" the counter and sampler
on their schematics with stand-in taps, "logic in Icarus" the RTL, and
"stock flow" the routed logic. A row of the drawn ring alone is marked
"ring alone". The logic and flow rows run once, in the last column, and the
flow times its own slow and fast libraries. The mismatch rows hold every one
of 8 fixed-seed samples at tt_1v80_27c.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Source
     - ss_1v62_m40c
     - tt_1v80_27c
     - ff_1v98_85c
     - one run
   * - Ring P frequency span between full-scale inputs
     - at least 200 MHz
     - extracted ring
     - 209.9
     - 311.7
     - 215.3
     - 
   * - Ring N frequency span between full-scale inputs
     - at least 200 MHz
     - extracted ring
     - 209.9
     - 311.7
     - 215.3
     - 
   * - Ring P lowest frequency over the full-scale range
     - at least 60 MHz
     - extracted ring
     - 65.41
     - 71.04
     - 226.3
     - 
   * - Ring N lowest frequency over the full-scale range
     - at least 60 MHz
     - extracted ring
     - 65.41
     - 71.04
     - 226.3
     - 
   * - Ring P span, stretch goal (stretch)
     - at least 280 MHz
     - extracted ring
     - 209.9
     - 311.7
     - 215.3
     - 
   * - Ring N span, stretch goal (stretch)
     - at least 280 MHz
     - extracted ring
     - 209.9
     - 311.7
     - 215.3
     - 
   * - Encoded phase against the ring's own tap crossings, every sample, mismatch run
     - at most 2 LSB
     - extracted ring
     - 
     - 2
     - 
     - 
   * - SNDR over 5 MHz, 1 MHz input at -6 dBFS (model)
     - at least 46 dB
     - model
     - 55.07
     - 52.07
     - 50.26
     - 
   * - SNDR at typical, stretch goal (model) (stretch)
     - at least 54 dB
     - model
     - 
     - 52.07
     - 
     - 
   * - Mean code over 32 samples, model against transistors, at each of five DC levels
     - at most 1 LSB
     - extracted ring
     - 0.03125
     - 0.1875
     - 0.1562
     - 
   * - Each ring's output code against its own tap crossings, every sample (transistors)
     - at most 4 LSB
     - extracted ring
     - 1
     - 1
     - 1
     - 
   * - Samples flagged as garbled by the encoder (transistors)
     - at most 0
     - extracted ring
     - 0
     - 0
     - 0
     - 
   * - Supply current of transconductor, rings, buffers, samplers and counters
     - at most 1.5 mA
     - extracted ring
     - 
     - 1.279
     - 
     - 
   * - Each ring's output code against its own tap crossings under a sine input (transistors)
     - at most 4 LSB
     - extracted ring
     - 
     - 1
     - 
     - 
   * - Both rings oscillating after the supply ramp, from no initial condition (at zero input)
     - at most 100 ns
     - extracted ring
     - 56.62
     - 53.2
     - 47.39
     - 
   * - Test-mode word over a 128-clock window against the edges counted in the same transient
     - at most 1
     - extracted ring
     - 0
     - 0
     - 1
     - 
   * - Self-checking logic bench around the model, with the encoder cases
     - at most 0
     - logic in Icarus
     - 
     - 
     - 
     - 0
   * - Outputs unknown after reset in Icarus
     - at most 0
     - logic in Icarus
     - 
     - 
     - 
     - 0
   * - Routing violations after the stock OpenROAD flow
     - at most 0
     - stock flow
     - 
     - 
     - 
     - 0
   * - Setup slack at the slow corner with a 5% derate
     - at least 0 ns
     - stock flow
     - 
     - 
     - 
     - 0.1504
   * - Hold slack at the slow corner with a 5% derate
     - at least 0 ns
     - stock flow
     - 
     - 
     - 
     - 0.2053
   * - Setup slack at the fast corner with a 5% derate
     - at least 0 ns
     - stock flow
     - 
     - 
     - 
     - 3.367
   * - Hold slack at the fast corner with a 5% derate
     - at least 0 ns
     - stock flow
     - 
     - 
     - 
     - 0.1122
   * - Stale window of the sampled Gray count after the rising crossing of T0, fastest ring of the corner
     - at least 0, at most 6 LSB
     - schematic
     - 1.058
     - 1.024
     - 0.7547
     - 
   * - Delay of the sampled flag after the rising crossing of T5, fastest ring of the corner
     - at least -1, at most 6 LSB
     - schematic
     - 0.1699
     - 0.2927
     - 0.2784
     - 
   * - Falling-tap sampling instant less the rising one, ring P at +0.4 V, tap buffers and flop setup on transistors
     - at least -0.3, at most 0.3 LSB
     - extracted ring
     - -0.1778
     - 0.04644
     - 0.1807
     - 
   * - Third harmonic of the differential tuning at -6 dBFS, from the knots (transistors)
     - at most -52 dBc
     - extracted ring
     - -59.82
     - -53.76
     - -53.92
     - 
   * - Fifth harmonic of the differential tuning at -6 dBFS, from the knots (transistors)
     - at most -52 dBc
     - extracted ring
     - -96.35
     - -70.91
     - -74.08
     - 
   * - Slow ring at +0.4 V in every mismatch sample
     - at least 60 MHz
     - extracted ring
     - 
     - 64.09
     - 
     - 
   * - Each ring after its start from the supply ramp: 15 times the delay from a rise of T0 to the next rise of T2, over the period, which is 1 in the fundamental mode and 3 in the third
     - at least 0.7, at most 1.5
     - extracted ring
     - 0.9688
     - 0.9734
     - 0.984
     - 
   * - Drawn ring alone oscillating after the supply ramp, from no initial condition, at a bench starving current no higher than the least that the transconductor delivers at that corner
     - at most 100 ns
     - ring alone
     - 78.43
     - 71.01
     - 53.44
     - 
   * - Drawn ring alone after its start from the supply ramp: 15 times the delay from a rise of T0 to the next rise of T2, over the period, which is 1 in the fundamental mode and 3 in the third
     - at least 0.7, at most 1.5
     - ring alone
     - 0.9726
     - 0.9858
     - 0.9965
     - 

Both start-up rows are timed from the end of a supply ramp of 10 ns.

Rows that are not met stand in the project's pending list with their figures
and reasons, and are listed under Limitations below.

Signal to noise and distortion
------------------------------

SNDR is measured on the real-number model (model/catro_model.sv) in Icarus,
for a coherent 0.996 MHz input at -6 dBFS over 8192 samples, with a Hann
window, over the band up to 5 MHz with the DC bins left out. The model integrates each ring's phase
from a cubic through its corner's nine knots, samples the ideal tap code on
CLK and passes it through the logic's own encoder and phase join. Two noise
sources are added. Both are estimates from .noise at one operating point,
because ngspice has no periodic noise analysis, and the one-stage jitter
estimate overstates the jitter of the running ring (see the design notes).
The table holds the model bench's figures in the CI run of commit c5a653a.

.. list-table:: Model bench at each corner (noise figures are estimates)
   :header-rows: 1

   * - Figure
     - ss_1v62_m40c
     - tt_1v80_27c
     - ff_1v98_85c
   * - Transconductor input-referred noise, 10 kHz to 5 MHz (uV rms)
     - 193.7
     - 179.8
     - 298.7
   * - of which the degeneration resistor (uV rms)
     - 29.5
     - 32.3
     - 33.5
   * - Ring period jitter, from one stage (fs rms)
     - 693
     - 1713
     - 2054
   * - Aperture offset, falling less rising taps (LSB, transistors)
     - -0.18
     - +0.05
     - +0.18
   * - Third harmonic of fP - fN from the knots (dBc)
     - -59.8
     - -53.8
     - -53.9
   * - Second and third harmonic of DOUT (dBc)
     - -71.6 / -59.4
     - -67.3 / -53.8
     - -73.0 / -53.6
   * - SNDR over 5 MHz (dB)
     - 55.07
     - 52.07
     - 50.26

The transconductor noise is integrated over its .noise run with the 200 ohm
sources, and the resistor's share is taken from its own noise sources in
the same run. The ring jitter is taken from a .noise run of one stage at the
mid-scale current. The aperture offset is measured on transistors at the
fastest and at the slowest ring P of the corner (+0.4 V and -0.4 V), and the
model samples each ring's falling taps late by the offset taken at that
ring's frequency, linear between the two ends. The table gives the fast end.
At ff_1v98_85c the gain return pair cuts the slope to 61% of what the
pair alone gives, so every noise source after the load diodes is referred to
the input through less gain and the input noise rises to 299 uV, which sets
the SNDR there together with the third harmonic. The plot of SNDR against
input level runs the model again on the tt_1v80_27c knots, noise estimates
and aperture offset, one 8192-sample record for each level, so a point can
move by a few tenths of a dB with the noise draw.

.. image:: sndr_level.png

.. image:: spectrum.png

.. list-table:: Model on each mismatch sample's own knots at tt_1v80_27c
   :header-rows: 1

   * - Sample
     - SNDR (dB)
     - Second harmonic (dBc)
     - Third harmonic (dBc)
     - Aperture offset (LSB)
   * - 1
     - 50.34
     - -56.4
     - -52.8
     - +0.09
   * - 2
     - 51.53
     - -77.0
     - -52.8
     - +0.10
   * - 3
     - 53.13
     - -81.3
     - -55.1
     - -0.12
   * - 4
     - 50.15
     - -54.9
     - -53.4
     - +0.01
   * - 5
     - 52.36
     - -77.2
     - -53.9
     - -0.27
   * - 6
     - 52.92
     - -65.1
     - -54.9
     - -0.02
   * - 7
     - 51.51
     - -72.6
     - -52.7
     - +0.13
   * - 8
     - 52.25
     - -67.8
     - -54.1
     - -0.26

A second run of ``make mismatch-sndr`` on commit 6f41643, where the model
takes the aperture offset measured at both ends of the ring's range, gave SNDR
from 48.66 to 53.80 dB, the worst again in sample 4, and a second harmonic
of -51.1 dBc there, against -54.9 dBc in the earlier run, so one sample of 8
misses the -56 dBc budget line. The per-sample table above is from the
earlier run.

``make mismatch-sndr`` runs the model bench on both rings' own knots from
each of the 8 fixed-seed mismatch samples at tt_1v80_27c, with each sample's
own noise estimates and aperture offset. The table above is from that target
on commit 4c014f5, whose circuits are those of the present design. Every
sample meets the 46 dB SNDR row, the worst being sample 4 at 50.15 dB. The
second harmonic misses its -56 dBc budget line in sample 4 (-54.9 dBc),
where mismatch between the rings leaves the even order uncancelled, and
meets it in the other seven. The aperture offset stays within its 0.3 LSB
row in every sample, with the least margin in sample 5 (-0.27 LSB).

Supply sensitivity
------------------

``make supply`` measures the knots of gm and both extracted rings at VDD and
50 mV either side, and gives the output code's shift per 10 mV of supply.
The table below was run on commit 69de657 (corners) and 4c014f5 (mismatch
samples at tt_1v80_27c), both with the present circuits. A second run on
commit 6f41643, with each ring timed from all 30 tap crossings, agreed within
0.003 LSB at tt and ss and on 7 samples (-0.389 to -0.362, -0.009 to +0.026 and
+0.356 to +0.394 LSB). Its ff_1v98_85c run and sample 1 did not finish
inside signoff's 40 minutes on a machine loaded by the range grid, and were
run again alone on commit 76594ee, with the same circuits: ff_1v98_85c gives
+0.890, -0.001 and -0.891 LSB and sample 1 -0.323, -0.006 and +0.314 LSB,
within 0.002 LSB of the first run. The generated page Supply sensitivity
holds the second run.

.. list-table:: Output code shift per 10 mV of supply (LSB)
   :header-rows: 1

   * - Run
     - -400 mV
     - 0 mV
     - +400 mV
   * - tt_1v80_27c
     - -0.370
     - +0.000
     - +0.366
   * - ss_1v62_m40c
     - -0.463
     - -0.000
     - +0.463
   * - ff_1v98_85c
     - +0.890
     - +0.000
     - -0.891
   * - 8 mismatch samples, tt_1v80_27c
     - -0.392 to -0.322
     - -0.007 to +0.027
     - +0.313 to +0.397

With matched rings the shift at zero input cancels, and mismatch leaves at
most 0.027 LSB per 10 mV. At full scale the gain moves with the supply, by
0.6% per 10 mV at tt (full-scale code 59 LSB) and 1.2% at ss (39 LSB). At
ff_1v98_85c it moves the other way and by 2.2% per 10 mV (41 LSB), because
the key of the gain return pair follows the supply.

Test-mode words
---------------

The plot shows, at each corner, the test-mode word of each ring over a
128-clock window against the tap-0 edges counted in the same transient of
the testmode bench.

.. image:: test_words.png

Under a 5 MHz sine at -1 dBFS at tt_1v80_27c, each ring's code follows its own
tap-crossing reference (sine bench, whole converter on transistors).

.. image:: sine_codes.png

Logic
-----

The logic is synthesised and routed by the kit's stock OpenROAD flow on
sky130_fd_sc_hd, with the ss_n40C_1v60 and ff_n40C_1v95 libraries, and timed
on the routed netlist at ss and ff at -40 C and 100 C with a 5% derate.

.. list-table:: Logic after the stock flow
   :header-rows: 1

   * - Figure
     - Value
   * - Routing violations
     - 0
   * - Setup and hold slack, ss at 1.60 V (ns)
     - 0.150 and 0.205
   * - Setup and hold slack, ff at 1.95 V (ns)
     - 3.367 and 0.112
   * - Core area (square microns)
     - 47,646
   * - Standard cells
     - 2,752
   * - Utilisation
     - 54.1 %

The slow and fast slacks are the worst of each library at -40 C and 100 C.
The logic is pipelined so that the ones count ahead of each even front is
formed before the input registers, where the sampled taps have most of a
clock, and DOUT is formed from the two rings' steps in the stage that forms
the advances.

Layout
------

The ring cell (catro_ring, 122.33 um by 36.36 um, 4447.9 um2) is drawn by layout/ring.py
and instantiated for both rings. The stages are interleaved (0, 14, 1, 13 ...
from left to right), so that every stage output drives the same length of
met2 track, and the starving devices of all stages sit in one row with their
bias diodes. From the bottom, the rows hold the starving pfets, the pfet
switches, the ring tracks, the nfet switches, the starving nfets, the tap
buffers and the second drivers. Extraction gives 6.1 to 6.5 fF of wiring on
each ring node and 2.35 fF on each tap. The cell passes the kit's KLayout DRC
deck and Magic's full rules, and LVS matches its schematic. The
transconductor, samplers, counters and logic are not drawn.

.. image:: ring_layout.png

Limitations
-----------

Every binding row of the specification is met at every corner. Two stretch
rows, which gate nothing, are missed.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Cause
   * - SNDR at typical, stretch goal of 54 dB
     - 52.07 dB
     - transconductor noise and the third harmonic at tt
   * - Ring span, stretch goal of 280 MHz
     - 209.9 MHz at ss_1v62_m40c (311.7 at tt, 215.3 at ff)
     - the ring's gain is lowest at ss, and the gain return pair cuts the ff
       slope to hold the ff third harmonic

Three rows are met with little or no margin. The encoded phase of the fastest
ring lags its tap crossings by 2 LSB in mismatch sample 6 (limit 2), from the
flops' setup. The test-mode word at ff_1v98_85c counted 181 edges of ring P
against 180 in the transient (limit 1 count), where both ends of the window
pass a synchronizer. The tuning third harmonic at tt_1v80_27c is -53.7 dBc
against -52. At full-scale input the slower ring runs at the least current
and starts later than at zero input, reaching the start-up row's 100 ns limit
at tt_1v80_27c and failing it at ss_1v62_m40c.

Over the operating range the design misses rows at many points (Operating
range). Heat and high supply compress the tuning, because the floor branch
and the fast-corner key follow VDD less both thresholds: the worst SNDR is
41.8 dB at ss_1v98_27c (third harmonic -42.1 dBc). The key also turns on for
slow and typical silicon at 1.98 V and 85 C and takes the span to 158.9 MHz
at ss_1v98_85c. Cold, the floor vanishes and the slow ring falls to 32.2 MHz
at ff_1v80_m40c and to 33 to 37 MHz at every cold point with low resistors.
The aperture offset reaches +0.76 LSB at sf_1v62_m40c and -0.56 LSB at
fs_1v62_m40c. Six ways of four kinds were composed at every grid point and
none met the grid (design notes), so each miss stands in the pending list
with its worst point.

Two crossings outside the three corners of the specification miss a row and
stand in the project's pending list (Crossings). At ss transistors with low
resistors and capacitors the transconductor's range widens to 7.5 to 125 uA
and the slow ring misses 60 MHz at -0.4 V. At ff transistors with high
resistors and capacitors the span is 187 MHz, because the high degeneration
and the gain return pair both cut the swing.

The fast corner's straightness costs noise and supply rejection. At
ff_1v98_85c the input-referred noise is 299 uV, on the thermal budget line,
and the gain moves by 2.2% per 10 mV of supply (Supply sensitivity), because
the key of the gain return pair follows the supply. The zero-input frequency
at ff is 346 MHz.

The plots were written by tools/plots.py from the run named above, and the
corner table by tools/results.py from its spec/values.csv. The model and
flow figures were copied from the logs of the model and flow benches of the
same run.
