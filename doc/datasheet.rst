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

The figures below are on the schematic (the rings are not drawn yet), from
the signoff run of 2026-12-21 on commit 41493c9, except the sine row, which
comes from a run of the sine bench alone on the same netlists. The zero-input
and highest frequencies are the dc bench's tuning knots. Supply current is the
average over each dc level (transconductor, rings, buffers, samplers and
counters).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_1v62_m40c
     - tt_1v80_27c
     - ff_1v98_85c
   * - Span between full-scale inputs, ring P / N (MHz)
     - 225.4 / 225.8
     - 299.7 / 299.6
     - 325.9 / 325.5
   * - Lowest frequency, ring P / N (MHz)
     - 72.1 / 71.7
     - 71.6 / 71.8
     - 104.1 / 104.1
   * - Frequency at zero input (MHz)
     - 252.2
     - 305.0
     - 345.6
   * - Highest frequency (MHz)
     - 297.9
     - 372.2
     - 431.2
   * - Start-up after the supply ramp (ns)
     - 28.7
     - 25.6
     - 18.7
   * - Worst code error at five DC levels (LSB)
     - 1
     - 1
     - 1
   * - Garbled samples at five DC levels
     - 0
     - 0
     - 0
   * - Supply current over the DC levels (mA)
     - 0.66 to 0.75
     - 0.85 to 0.94
     - 1.13 to 1.24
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

The encoded phase was within 1 LSB of the taps' own crossings in every sample
of the 8 mismatch samples at +0.4 V and tt_1v80_27c. Under a 5 MHz sine at -1 dBFS at tt_1v80_27c, each ring's code was within 1 LSB
of its own crossings in all 32 samples, with no garbled sample (sine bench run
alone on commit dfb824e).

SNDR is not measured yet, because the real-number model is not built. The
tuning curve is compressive (about 305 MHz at zero input against 72 and
372 MHz at the extremes at tt), which will limit the third harmonic.


The two plots below were written by tools/plots.py, the tuning curve from the
dc runs of that signoff run and the codes from the sine run on commit dfb824e.

.. image:: tuning.png

.. image:: sine_codes.png
