# CATRO logic

The logic turns each ring's sampled tap word and counter bits into a phase advance per sample, and outputs the difference of the two rings as DOUT. It also runs the test mode that counts each ring's edges over a fixed window and shifts the counts out. The top is `catro_logic`, and `catro_cosim` wraps it for d_cosim in ngspice.

| module | contents |
|---|---|
| catro_logic | reset synchronizer, two ring paths, output code, ERR, test-mode controller |
| catro_ring_path | input registers, encoder, phase join, first difference modulo 240, advance |
| catro_encoder | fronts placed on runs of ones in the circular ring code |
| catro_join | Gray count and flag joined with the phase |
| catro_testmode | test-mode sequence, word registers and scan register |
| catro_sync, catro_reset_sync | 2-flop synchronizers |
| catro_cosim | d_cosim wrapper |

## Encoding

Each tap bit is inverted on odd taps, and the 15 bits b and their complement form a circular 30-bit code {~b, b} with one run of 15 ones. The phase (0 to 29, in LSB of 1/30 of a ring period) is the position of the last one of that run. It is 0 just after T0 rises, 14 just before T0 falls and 15 just after it falls.

The encoder gives the result of the ones-counter encoding of Design of VCO-based ADCs, Paper H, sections 4.3 to 4.7, without counting a whole window. A reordering of up to six adjacent transitions changes only the six bits after the front of the run and the six bits that mirror them at its tail, so at least nine ones in a row remain. Conversely, every code with nine ones in a row is such a reordering. Its phase is the position of the last of those nine ones plus the number of ones among the next six bits, which is what a ones counter over the 15 bits starting at the run gives.

Only the 15 even positions are tried as fronts. A front is placed when the eight bits up to it are ones and the run reaches one bit further on either side, and its phase is its position plus the number of ones among the next seven bits. The flag and the count of each front are formed ahead of the input registers, in the clock after the sampler flops. Every placed front gives the same phase, so their phases are ORed after the registers. When no front is placed, the sample is garbled and the phase reads 0.

Every order of up to six adjacent transitions is decoded to the exact number of transitions that have occurred. These orders give 960 distinct words, and no other word is placed. Two fronts, a stray bit far from the front and alternating bits are therefore flagged as garbled.

## Phase join and output code

The Gray count GS is converted to binary. A count sampled just after T0 rose may still be stale, and the flag HS, a copy of the Gray parity taken at phase 20, tells which case holds.

| condition | count used |
|---|---|
| phase below 17 and parity(GS) equal to HS | count + 1 |
| phase 28 or above and parity(GS) not equal to HS | count - 1 |
| otherwise | count |

The joined phase is 30 times the count plus the phase, modulo 240. The logic carries it as the pair {count, phase}, and each ring's step, the difference of successive joined phases modulo 240, is taken on the pairs, the phase modulo 30 with a borrow from the count. The advance is 30 times the step's count plus its phase, and DOUT is adv_p minus adv_n in two's complement, formed from the two steps directly so that it is ready with the advances. The rule holds for a count delay of 0 to 6 LSB, a flag delay of -1 to 6 LSB and an encoder error of up to 2 LSB.

A garbled sample sets ERR, which stays set until reset. The ring's last advance is repeated and its joined phase is advanced by that amount, so the next difference is normal. DOUT keeps its value for that sample.

## Timing

The SPICE sampler flops take sample k on CLK edge k.

| register | valid after CLK edge |
|---|---|
| input registers (flag and ones ahead of each even front, GS, HS of both rings) | k + 1 |
| joined phase of each ring (phase_p, phase_n), garbled | k + 2 |
| last joined phase and step of each ring | k + 3 |
| adv_p, adv_n, DOUT, ERR | k + 4 |

RST_B resets the logic at once and is released inside on the second CLK edge after it rises. The first sample after release only loads the previous joined phase, so DOUT and the advances change first on the fifth CLK edge after the internal release. The input registers reset to the encoding of the clean code of phase 29, so that no garbled word follows reset.

## Test mode

TEST high starts the sequence below, which repeats while TEST stays high. DOUT is not valid meanwhile. TEST low returns EN and CLR_B high at the next CLK edge.

1. EN is lowered. The controller waits until ENS of both rings, through a 2-flop synchronizer on CLK, is low.
2. CLR_B is low for exactly two clocks.
3. EN is high for exactly 128 clocks (WIN_LONG low) or 1024 clocks (WIN_LONG high).
4. EN is lowered, and the controller waits again for both synchronized ENS to be low, then two clocks more for the ripple section.
5. Each ring's word {CH[11:3], binary of GS} is captured into word_p and word_n, and word_valid is asserted. word_valid falls when the next clear starts.
6. SCAN_OUT shifts out word_p and then word_n, MSB first, with SCAN_VALID high for the 24 bits.

The ENS synchronizers reset high, so a test started right after reset still waits for the counters to report that they are stopped.

## d_cosim wrapper

The Icarus bridge of d_cosim (simulation="ivlng") packs each Verilog port into one 32-bit word, and a wider port stalls the simulation. It takes a port's bits from its left index and the ports in declaration order, inputs first. `catro_cosim` therefore splits a 62-bit input bus and a 65-bit output bus into ascending words, so that the instance lists bus bit 0 first. Build it with `make rtl`, which writes build/cosim/catro_cosim.vvp.

| input bits | signal | output bits | signal |
|---|---|---|---|
| 0 | CLK | 0 to 7 | DOUT[0] to DOUT[7] |
| 1 | RST_B | 8 | ERR |
| 2 | TEST | 9 | SCAN_OUT |
| 3 | WIN_LONG | 10 | SCAN_VALID |
| 4 to 18 | ph_p[0] to ph_p[14] | 11 | EN |
| 19 to 33 | ph_n[0] to ph_n[14] | 12 | CLR_B |
| 34 to 36 | gs_p[0] to gs_p[2] | 13 to 17 | phase_p[0] to phase_p[4] |
| 37 | hs_p | 18 to 22 | phase_n[0] to phase_n[4] |
| 38 to 40 | gs_n[0] to gs_n[2] | 23 | garbled |
| 41 | hs_n | 24 to 31 | adv_p[0] to adv_p[7] |
| 42 | ens_p | 32 to 39 | adv_n[0] to adv_n[7] |
| 43 | ens_n | 40 to 51 | word_p[0] to word_p[11] |
| 44 to 52 | ch_p[3] to ch_p[11] | 52 to 63 | word_n[0] to word_n[11] |
| 53 to 61 | ch_n[3] to ch_n[11] | 64 | word_valid |

The model line gives the output delay explicitly, because d_cosim defaults to 1 ns.

```
.model catro d_cosim delay=10p simulation="ivlng" sim_args=["build/cosim/catro_cosim.vvp"]
acosim [d0 d1 ... d61] [q0 q1 ... q64] catro
```

The vvp path is relative to the directory that ngspice runs in, so a deck run by signoff can build it from $ROOT. An output changes only after the first input event, so the outputs stay undefined until the clock first toggles.

## Testbench

`make -s logic-bench` builds and runs the Icarus testbenches in tests/logic and prints `failures` and `reset_unknown_outputs` last. It exits non-zero only when a testbench cannot be built or run.

| testbench | checks |
|---|---|
| tb_encoder | hand-made words, every clean code, bubbles across the wrap at tap 0 and tap 14 in both orders, every order of 2 to 6 adjacent transitions at every position and after every number of them (within 2 LSB and not flagged, worst error and flagged share printed for each width), garbled words flagged, exactly 960 of the 32,768 words placed |
| tb_join | every phase, count, count delay 0 to 6 LSB, flag delay -1 to 6 LSB and encoder error of ±2 LSB (joined phase within 2 LSB) |
| tb_testmode | ring pairs from 50 to 450 MHz with a fixed-seed random phase, both windows, two windows each: word within ±1 count of the TC edges while EN is high, EN and CLR_B pulse lengths, scan framing |
| tb_converter | ring pairs at constant frequencies: DOUT against the model's sampled advances, mean code against 30 (f_p - f_n) / 160 MHz, and a garbled word that sets ERR while DOUT holds |
| tb_reset | output bits that are X or Z under reset and after release with known inputs |

The ring model (catro_ring_model) places every tap transition on an absolute time grid and contains the EN synchronizer on TC, the Gray section with a synchronous enable and a count delay, the flag on TF, the ripple section with its settling delay, and the sample flops on CLK.
