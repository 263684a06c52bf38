# CATRO

CATRO is an open-loop, pseudo-differential ring-VCO ADC for the baseband of a
radio receiver, on SKY130 with one 1.8 V supply. It samples at 160 MS/s and
resolves a 5 MHz channel with first-order shaped quantization noise. A
degenerated NMOS transconductor sets the starving currents of two 15-stage
current-starved rings, and a gain return pair keyed to fast silicon at high
supply keeps the tuning straight at the fast corner. Tap buffers with a slow
rise and a fast fall bring rising and falling taps to the samplers together,
so all 30 phases of a period are resolved. Every tap is sampled by a kit flip-flop, a counter
carries whole cycles, and the logic encodes each sampled ring code with ones
counters, joins it with the count and first-differences it. The output code is
the difference of the two rings. There is no trim and no linearity correction.

```
                 ICTL_P   +---------------+  T0..T14   +-----------+  PH_P
 INP --+------+---------->| ring P        |----------->| sampler P |---------+
       |  gm  |           | + tap buffers |--TC, TF--->| counter P |--GS,HS--+
 INN --+      |  ICTL_N   +---------------+            +-----------+         |   logic: encoders,
       |      |---------->| ring N        |----------->| sampler N |---------+-> phase join, difference, --> DOUT[7:0], ERR
 IREF -+------+           | + tap buffers |--TC, TF--->| counter N |--GS,HS--+   test mode, scan          SCAN_OUT, SCAN_VALID
                          +---------------+            +-----------+
 CLK 160 MHz ---> clock buffers ---> samplers, counters, logic
```

## Results

The ring is drawn (layout/ring.py), and every converter figure on transistors
below is on its extracted netlist, with the transconductor, samplers and
counters on their schematics. signoff marks these rows "on the schematic"
because of those blocks, and the Source column says what was simulated. SNDR
comes from the real-number model on the knots, noise estimates and aperture
offsets that its bench measured on that netlist at each corner. Each row gives
its worst figure over the corners, where it was found and its margin to the
limit. The tables were written by tools/results.py from spec/table.md of the
CI run of commit c5a653a (bash .ci/run in a clean clone with an empty HOME,
4915 s of signoff wall time on 8 cores, exit 0). The converter and the drawn
ring end SIGNOFF PASS: every binding row is met at tt_1v80_27c, ss_1v62_m40c
and ff_1v98_85c, and the two stretch rows are missed.

| Row | Limit | Worst | Unit | Where | Source | Margin | Status |
|---|---|---|---|---|---|---|---|
| Ring P frequency span between full-scale inputs | at least 200 | 209.92 | MHz | ss_1v62_m40c | extracted ring | +9.92 MHz (+5%) | met on the schematic |
| Ring N frequency span between full-scale inputs | at least 200 | 209.92 | MHz | ss_1v62_m40c | extracted ring | +9.92 MHz (+5%) | met on the schematic |
| Ring P lowest frequency over the full-scale range | at least 60 | 65.413 | MHz | ss_1v62_m40c | extracted ring | +5.41 MHz (+9%) | met on the schematic |
| Ring N lowest frequency over the full-scale range | at least 60 | 65.413 | MHz | ss_1v62_m40c | extracted ring | +5.41 MHz (+9%) | met on the schematic |
| Ring P span, stretch goal | at least 280 | 209.92 | MHz | ss_1v62_m40c | extracted ring | -70.1 MHz (-25%) | missed on the schematic (stretch) |
| Ring N span, stretch goal | at least 280 | 209.92 | MHz | ss_1v62_m40c | extracted ring | -70.1 MHz (-25%) | missed on the schematic (stretch) |
| Encoded phase against the ring's own tap crossings, every sample, mismatch run | at most 2 | 2 | LSB | tt_1v80_27c vdiff=0.4 sample 6 | extracted ring | +0 LSB (+0%) | met on the schematic |
| SNDR over 5 MHz, 1 MHz input at -6 dBFS (model) | at least 46 | 50.263 | dB | ff_1v98_85c | model | +4.26 dB (+9%) | met on the schematic |
| SNDR at typical, stretch goal (model) | at least 54 | 52.065 | dB | tt_1v80_27c | model | -1.94 dB (-4%) | missed on the schematic (stretch) |
| Mean code over 32 samples, model against transistors, at each of five DC levels | at most 1 | 0.1875 | LSB | tt_1v80_27c | extracted ring | +0.812 LSB (+81%) | met on the schematic |
| Each ring's output code against its own tap crossings, every sample (transistors) | at most 4 | 1 | LSB | tt_1v80_27c | extracted ring | +3 LSB (+75%) | met on the schematic |
| Samples flagged as garbled by the encoder (transistors) | at most 0 | 0 |  | tt_1v80_27c | extracted ring | +0 | met on the schematic |
| Supply current of transconductor, rings, buffers, samplers and counters | at most 1.5 | 1.2792 | mA | tt_1v80_27c | extracted ring | +0.221 mA (+15%) | met on the schematic |
| Each ring's output code against its own tap crossings under a sine input (transistors) | at most 4 | 1 | LSB | tt_1v80_27c | extracted ring | +3 LSB (+75%) | met on the schematic |
| Both rings oscillating after the supply ramp, from no initial condition (at zero input) | at most 100 | 56.617 | ns | ss_1v62_m40c | extracted ring | +43.4 ns (+43%) | met on the schematic |
| Test-mode word over a 128-clock window against the edges counted in the same transient | at most 1 | 1 |  | ff_1v98_85c | extracted ring | +0 (+0%) | met on the schematic |
| Self-checking logic bench around the model, with the encoder cases | at most 0 | 0 |  | one run | logic in Icarus | +0 | met |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | one run | logic in Icarus | +0 | met |
| Routing violations after the stock OpenROAD flow | at most 0 | 0 |  | one run | stock flow | +0 | met |
| Setup slack at the slow corner with a 5% derate | at least 0 | 0.1504 | ns | one run | stock flow | +0.15 ns | met |
| Hold slack at the slow corner with a 5% derate | at least 0 | 0.2053 | ns | one run | stock flow | +0.205 ns | met |
| Setup slack at the fast corner with a 5% derate | at least 0 | 3.3669 | ns | one run | stock flow | +3.37 ns | met |
| Hold slack at the fast corner with a 5% derate | at least 0 | 0.1122 | ns | one run | stock flow | +0.112 ns | met |
| Stale window of the sampled Gray count after the rising crossing of T0, fastest ring of the corner | at least 0, at most 6 | 0.75465 | LSB | ff_1v98_85c | schematic | +0.755 LSB | met on the schematic |
| Delay of the sampled flag after the rising crossing of T5, fastest ring of the corner | at least -1, at most 6 | 0.16989 | LSB | ss_1v62_m40c | schematic | +1.17 LSB (+117%) | met on the schematic |
| Falling-tap sampling instant less the rising one, ring P at +0.4 V, tap buffers and flop setup on transistors | at least -0.3, at most 0.3 | 0.1807 | LSB | ff_1v98_85c | extracted ring | +0.119 LSB (+40%) | met on the schematic |
| Third harmonic of the differential tuning at -6 dBFS, from the knots (transistors) | at most -52 | -53.763 | dBc | tt_1v80_27c | extracted ring | +1.76 dBc (+3%) | met on the schematic |
| Fifth harmonic of the differential tuning at -6 dBFS, from the knots (transistors) | at most -52 | -70.906 | dBc | tt_1v80_27c | extracted ring | +18.9 dBc (+36%) | met on the schematic |
| Slow ring at +0.4 V in every mismatch sample | at least 60 | 64.086 | MHz | tt_1v80_27c vdiff=0.4 sample 6 | extracted ring | +4.09 MHz (+7%) | met on the schematic |
| Each ring after its start from the supply ramp: 15 times the delay from a rise of T0 to the next rise of T2, over the period, which is 1 in the fundamental mode and 3 in the third | at least 0.7, at most 1.5 | 0.96885 |  | ss_1v62_m40c | extracted ring | +0.269 (+38%) | met on the schematic |
| Drawn ring alone oscillating after the supply ramp, from no initial condition, at a bench starving current no higher than the least that the transconductor delivers at that corner | at most 100 | 78.425 | ns | ss_1v62_m40c | extracted ring | +21.6 ns (+22%) | met |
| Drawn ring alone after its start from the supply ramp: 15 times the delay from a rise of T0 to the next rise of T2, over the period, which is 1 in the fundamental mode and 3 in the third | at least 0.7, at most 1.5 | 0.9726 |  | ss_1v62_m40c | extracted ring | +0.273 (+39%) | met |

The last two rows are the drawn ring alone (signoff/ring.toml), which also
passes DRC in the kit's KLayout deck and Magic's full rules and matches its
schematic in LVS.

At full-scale input the slower ring runs at the least current and starts
later than at zero input: it reaches the start-up row's 100 ns limit at
tt_1v80_27c and fails it at ss_1v62_m40c (datasheet, Limitations).

Over the operating range the rows do not hold. `make pvt` ran the model
bench at 45 points of 1.62 to 1.98 V, -40 to 85 C, slow, typical, fast and
skewed silicon with their resistor corners: 10 points miss the SNDR row (worst
41.8 dB at ss_1v98_27c), 7 the span (158.9 MHz at ss_1v98_85c), 16 the lowest
frequency (32.2 MHz at ff_1v80_m40c), and the aperture offset reaches
+0.76 LSB at sf_1v62_m40c (doc/pvt.rst, doc/datasheet.rst). Six ways of four
kinds, composed at every grid point, did not meet the grid either
(doc/design_notes.rst, Operating range and the ways that follow it). Three of those
points run in CI in signoff/range.toml, which ends SIGNOFF OPEN with its
misses in signoff/pending:

| Row | Limit | Worst | Unit | Where | Source | Margin | Status |
|---|---|---|---|---|---|---|---|
| SNDR over 5 MHz, 1 MHz input at -6 dBFS, at the range's worst points (model) | at least 46 | 41.772 | dB | ss_1v98_27c | model | -4.23 dB (-9%) | missed on the schematic |
| Ring P frequency span between full-scale inputs at the range's worst points | at least 200 | 157.96 | MHz | ss_1v98_85c | extracted ring | -42 MHz (-21%) | missed on the schematic |
| Ring N frequency span between full-scale inputs at the range's worst points | at least 200 | 157.96 | MHz | ss_1v98_85c | extracted ring | -42 MHz (-21%) | missed on the schematic |
| Ring P lowest frequency at the range's worst points | at least 60 | 34.011 | MHz | tt_1v80_m40c_low_rc | extracted ring | -26 MHz (-43%) | missed on the schematic |
| Ring N lowest frequency at the range's worst points | at least 60 | 34.011 | MHz | tt_1v80_m40c_low_rc | extracted ring | -26 MHz (-43%) | missed on the schematic |
| Ring P highest frequency at the range's worst points | at most 453 | 377.91 | MHz | ss_1v98_85c | extracted ring | +75.1 MHz (+17%) | met on the schematic |
| Ring N highest frequency at the range's worst points | at most 453 | 377.91 | MHz | ss_1v98_85c | extracted ring | +75.1 MHz (+17%) | met on the schematic |
| Falling-tap sampling instant less the rising one at the fastest ring P, range's worst points | at least -0.3, at most 0.3 | -0.089139 | LSB | ss_1v98_85c | extracted ring | +0.211 LSB (+70%) | met on the schematic |
| Falling-tap sampling instant less the rising one at the slowest ring P, range's worst points | at least -0.3, at most 0.3 | 0.20066 | LSB | ss_1v98_27c | extracted ring | +0.0993 LSB (+33%) | met on the schematic |

![SNDR against input level at tt_1v80_27c (model)](doc/sndr_level.png)

![Output spectrum at each corner (model)](doc/spectrum.png)

![Ring frequency against input at the three corners (extracted ring)](doc/tuning.png)

![Ring layout](doc/ring_layout.png)

## Set-up and use

The project needs the machine's sign-off command `signoff`, ngspice 45 with
XSPICE d_cosim and its Icarus bridge (ivlng), Icarus Verilog 13, the SKY130 kit
at `$PDK_ROOT`, KLayout's Python module in `$PYTHON_EXE` for the ring's layout,
OpenROAD-flow-scripts at `$FLOW_HOME` for the logic's flow, GNU make and
Python 3 with the packages in requirements.txt. Two commands do
all of the set-up:

| command | what it does |
|---|---|
| `make sim` | installs the Python packages, draws the ring, runs the whole converter at tt_1v80_27c under a 5 MHz sine (1056 s of CPU in the run named above) and prints each sample's DOUT and both rings' codes |
| `make test` | installs the Python packages, runs the unit tests, builds the logic and the ring's layout, then `signoff run` on every configuration in signoff/ (58 to 91 minutes of signoff wall time on 8 cores in the last four CI runs, with the same figures) |

`signoff` is the project's sign-off tool. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in signoff/pending, the list of figures not met yet and parts not
built yet, which CI prints.

Other targets: `make layout` writes build/gds/catro_ring.gds, `make
layout-image` renders doc/ring_layout.png from it, `python3 tools/plots.py
build/signoff/catro doc` writes the datasheet's plots from a signoff run, `make crossings` runs
each block's shortest bench at the crossings of the supply and temperature
ranges and writes doc/crossings.rst, `make flow` takes the logic through the
stock OpenROAD flow, and `make mismatch-sndr` runs the model bench on the 8
fixed-seed mismatch samples at tt_1v80_27c (about 15 minutes on 3 cores).
`make supply` measures the knots at VDD and VDD +-50 mV at each corner and on
the 8 mismatch samples at tt_1v80_27c and writes doc/supply.rst, the output
code's shift per 10 mV of supply at zero and both full-scale inputs (about 15
CPU minutes a corner or sample). `make pvt` runs the model bench at the 45
points of the operating-range grid (slow, typical and fast silicon with their
own resistor and capacitor corners at 1.62, 1.80 and 1.98 V and -40, 27 and
85 C, the opposite resistor corner where it binds, and sf and fs) and writes
doc/pvt.rst (about 90 minutes on 8 cores).

## Benches

Every bench runs in ngspice with the kit's models at the corners that its rows
name: tt_1v80_27c, ss_1v62_m40c and ff_1v98_85c. The ring is drawn, so every
bench simulates its extracted netlist (capacitance only). The logic runs in
Icarus, and inside ngspice through d_cosim wherever a bench needs it. Wherever
start-up is not the subject, the rings start from alternate levels on their
nodes.

| bench | blocks | what it prints | step |
|---|---|---|---|
| span | gm, rings, samplers | span, lowest, highest and zero-input frequency of each ring from all 30 tap crossings a period, least starving current | 20 ps |
| startup | gm, rings, tap loads | at zero input, time from the end of a 10 ns supply ramp until both rings run steadily, and each ring's mode (15 times the delay from T0 to T2 over the period) | 20 ps |
| bubbles | gm, rings, samplers, logic | encoded phase against the taps' own crossings and both rings' frequencies, 8 mismatch samples at +0.4 V | 20 ps |
| dc | tuning knots, then the whole converter at five levels, then the model on those knots at the same levels | harmonics of fP - fN at 200 mV peak from the knots, each ring's code against its own crossings over 32 samples, garbled samples, supply current, mean code of model against transistors | 10 ps knots, 20 ps levels |
| sine | whole converter, 5 MHz at -1 dBFS | each ring's code against its own crossings | 20 ps |
| testmode | gm, rings, counters, logic at -0.4 V | test word against the counter clock edges in its window | 40 ps |
| counter | counter, sampler, stand-in taps | stale windows of the sampled count and flag | 20 ps |
| model | tuning knots of gm and rings, .noise of the gm and of one ring stage, the aperture of rising and falling taps at the fastest and the slowest ring (gm, ring, sampler flops), then the real-number model in Icarus | knots with their harmonics, span, lowest and highest frequency, noise estimates, aperture offset at both ends with its three parts (ring, tap buffers, flop setup), SNDR over 5 MHz and harmonics for 1 MHz at -6 dBFS over 8192 samples | 10 ps knots, 5 ps aperture |
| gm_dc | gm into the rings' bias diodes | currents at the nine knots, headroom | |
| logic | logic in Icarus | failures of the encoder, phase-join, test-mode, converter and model testbenches, unknown outputs after reset | |
| flow | logic through the stock OpenROAD flow on sky130hd | routing violations, setup and hold slack at the slow and fast corner with a 5% derate, area, cells, utilisation | |
| ring: startup | drawn ring alone | start-up from a supply ramp at a current no higher than the least that the gm delivers at that corner, and the ring's mode | 20 ps |
| ring: curve | drawn ring alone | frequency against a bench starving current, 4 to 110 uA | 20 ps |

Each step was checked once against a finer one, and the check is written beside
the `.tran` line of the bench.

## Layout of the project

| folder | contents |
|---|---|
| cells | one SPICE subcircuit for each block, and catro_core.spice, which wires them |
| layout | the ring's layout script (klayout.db) and its renderer |
| rtl | the logic in SystemVerilog, and its d_cosim wrapper |
| model | the real-number model of the rings, samplers and counters, and its Icarus bench |
| flow | the stock OpenROAD flow script for the logic, its constraints and its report reader |
| benches | ngspice decks of the benches |
| catro | measurement scripts of the benches |
| signoff | the sign-off configurations (converter, drawn ring, the range's worst points), the locked limits and the pending list |
| tests | unit tests of the scripts, the logic testbenches, planted faults, test inputs |
| tools | datasheet plots, the results tables, the crossings run, the range grid and its run, the composition, the mismatch SNDR configuration |
| doc | design review, design notes, datasheet |
