.subckt catro_gm VDD VSS INP INN IREF ICTL_P ICTL_N

* bias
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=18.2 l=1 ad=5.278 as=5.278 pd=36.98 ps=36.98 $ 10 uA in

* tail sinks
XNTP SP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64.5 l=1 ad=18.705 as=18.705 pd=129.58 ps=129.58 $ 33 uA, half the middle of the ring range at ss, l=1 and wide for flicker noise and headroom
XNTN SN IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64.5 l=1 ad=18.705 as=18.705 pd=129.58 ps=129.58 $ as NTP

* input pair and degeneration
XNIP DP INP SP VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt and wide, so a 0.7 V input leaves the tail its headroom
XNIN DN INN SN VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as NIP
XRDEG SP SN VSS sky130_fd_pr__res_high_po w=0.69 l=19.8 $ light, so the range reaches 16 to 115 uA at ss, where the ring gains least

* loads and ring outputs
XPLP DP DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt keeps the pair saturated at ss, l=1 for flicker noise and matching
XPLN DN DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as PLP
XPOP ICTL_P DP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the INP side into ring P, so the tails run at half the ring current
XPON ICTL_N DN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twice the INN side into ring N

* ring floor current
* two diodes and a resistor across the supply give almost nothing at ss and 1.62 V and most at ff
* and 1.98 V, which lifts the ff range off the ring's crowbar region without moving ss
XPFLOOR FLOORP FLOORP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, near threshold at a few uA
XRFLOOR FLOORP FLOORN VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ softens the supply dependence
XNFLOOR FLOORN FLOORN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as PFLOOR
XPFP ICTL_P FLOORP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 times the floor diode, because the key below also lifts the ff centre and the ff top must stay under 450 MHz
XPFN ICTL_N FLOORP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as PFP

* fast-corner key
* the floor copy less a fixed share of IREF, so only fast silicon at high supply leaves an excess in the key diode,
* where the ring's own curve compresses like the pair
XPKEY KEYZ FLOORP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 times the floor diode
XNOFF KEYZ IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=1 ad=3.045 as=3.045 pd=21.58 ps=21.58 $ 5.8 uA from IREF, above the floor copy at tt, ss and ff at 1.62 V
XNKEY KEYZ KEYZ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the excess

* gain return pair
* each device pulls its own load diode, so the keyed current takes back differential gain near zero input and
* gives it back once the pair steers fully, which expands the tuning at ff against the compression of pair and ring
XNAUXP DP DP SAUX VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, so it steers fully inside the input range
XNAUXN DN DN SAUX VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as NAUXP
XNAUXTP SAUX KEYZ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one key diode each, drawn as two for symmetry
XNAUXTN SAUX KEYZ VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as NAUXTP
.ends catro_gm
