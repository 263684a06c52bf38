CATRO datasheet
===============

CATRO converts a differential baseband input into an 8-bit code at 160 MS/s.
Each input side sets the starving current of one 15-stage ring oscillator
through a degenerated transconductor, so the rings run faster and slower in
opposite directions. The phase that each ring advances in one sample period,
in units of 1/30 of its period, is that ring's code, and DOUT is the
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
     - two's complement code, valid three CLK edges after its sample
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
corners) and ff_1v98_85c (with low ones). A full-scale input of +0.4 V gives a
code of about +30 S / Fs, where S is the ring's span and Fs the sample rate.
Each block's shortest bench was also run at the crossings of the supply and
temperature ranges (doc/crossings.rst).

Transconductor and ring
-----------------------

The transconductor's tails are mirrored from IREF and run at half of the
rings' current, because its PMOS output mirrors are 2:1. A floor branch (two
diodes and a resistor across the supply) adds current that grows with the
supply, which lifts the range at ff_1v98_85c above the region where the
ring's switches conduct together and adds almost nothing at ss_1v62_m40c.
Each ring's starving devices mirror its own NMOS diode on ICTL, and its PMOS
bias node is pulled down at 1.5 times ICTL, so that the ring starts from the
supply ramp at the least current that the transconductor delivers.

.. list-table:: Starving current of each ring over the full-scale range (gm_dc bench)
   :header-rows: 1

   * - Corner
     - -400 mV
     - 0 mV
     - +400 mV
   * - tt_1v80_27c
     - 19.7 uA
     - 73.2 uA
     - 125.2 uA
   * - ss_1v62_m40c
     - 16.0 uA
     - 66.8 uA
     - 116.0 uA
   * - ff_1v98_85c
     - 28.5 uA
     - 85.5 uA
     - 140.8 uA

Layout
------

The ring cell (catro_ring, 122.33 um by 35.52 um) is drawn by layout/ring.py
and instantiated for both rings. The stages are interleaved (0, 14, 1, 13 ...
from left to right), so that every stage output drives the same length of
met2 track, and the starving devices of all stages sit in one row with their
bias diodes. From the bottom, the rows hold the starving pfets, the pfet
switches, the ring tracks, the nfet switches, the starving nfets, the tap
buffers and the second drivers. Extraction gives 6.1 to 6.5 fF of wiring on each ring node and
2.35 fF on each tap. The cell passes the kit's KLayout DRC deck and Magic's
full rules, and LVS matches its schematic.

.. image:: ring_layout.png

Test mode
---------

With TEST high, the counters are stopped, cleared and enabled for exactly 128
or 1024 clocks, and each ring's count of tap-0 cycles in that window is read
and shifted out. Both ends of the window pass the same synchronizer, so the
word is within one count of the cycles in the window at any ring frequency.
DOUT is not valid in test mode.

Figures
-------

The figures below come from the signoff run of 2026-12-22 on commit 466b603 (bash .ci/run in a clean clone with an empty HOME, 3701 s of wall time). Every converter figure is on the
extracted ring with the transconductor, samplers and counters on their
schematics. The frequencies are from the span bench, the harmonics from the dc
bench's tuning knots, the noise from a .noise run (an estimate, because the
circuit is clocked), and the supply current is the average over each dc level
(transconductor, rings, buffers, samplers and counters).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_m40c
     - tt_1v80_27c
     - ff_1v98_85c
   * - Span between full-scale inputs, each ring (MHz)
     - 211.3
     - 312.2
     - 372.2
   * - Lowest frequency (MHz)
     - 66.0
     - 74.6
     - 67.7
   * - Frequency at zero input (MHz)
     - 201.3
     - 273.0
     - 268.4
   * - Highest frequency (MHz)
     - 277.3
     - 386.8
     - 439.9
   * - Least starving current (uA)
     - 16.0
     - 19.7
     - 28.5
   * - Third / fifth harmonic of fP - fN at -6 dBFS (dBc)
     - -57.1 / -86.0
     - -54.4 / -72.8
     - -40.8 / -114.6
   * - Start-up of both rings after the supply ramp (ns)
     - 54.2
     - 49.4
     - 49.5
   * - Start-up of the drawn ring alone at its least current (ns)
     - 78.0
     - 66.9
     - 53.1
   * - Worst code error at five DC levels, 32 samples each (LSB)
     - 2
     - 2
     - 2
   * - Garbled samples at five DC levels
     - 0
     - 0
     - 0
   * - Test word against counted edges (counts)
     - 0
     - 0
     - 0
   * - Stale window of the sampled count (LSB)
     - 1.06 to 2.50
     - 1.02 to 1.68
     - 0.75 to 1.54
   * - Delay of the sampled flag (LSB)
     - 0.17 to 0.72
     - 0.29 to 0.62
     - 0.28 to 0.58
   * - Supply current at tt over the DC levels (mA)
     -
     - 1.27 at most
     -


In the 8 fixed-seed mismatch samples at +0.4 V and tt_1v80_27c, the encoded
phase was within 2 LSB of the taps' own crossings in every sample, ring P ran
between 383.7 and 393.8 MHz and ring N between 68.2 and 84.5 MHz. Under a
5 MHz sine at -1 dBFS at tt_1v80_27c, each ring's code was within 2 LSB of its
own crossings in all 33 samples, with no garbled sample.

SNDR is not measured yet, because the real-number model is not built. The
third harmonic of the differential tuning meets its -52 dBc row at tt and ss
but not at ff (see the design notes).

The tuning plot was written by tools/plots.py from the dc runs of that run,
and the layout picture by ``make layout-image``.

.. image:: tuning.png

.. image:: sine_codes.png
