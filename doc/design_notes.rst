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
