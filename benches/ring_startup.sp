catro ring start-up from a supply ramp

* least starving current that the transconductor delivers at the corner (ring P at the negative
* full-scale input, from gm_dc): 19.0 uA at tt, 16.0 uA at ss_1v62_m40c, 74.6 uA at ff_1v98_85c
* ff stays at the former 28 uA, far below its least current, because a lower current starts slower
.param istart={vdd < 1.7 ? 15.5u : vdd < 1.9 ? 18.5u : 28u}

* supply ramps from zero over 10 ns, the starving current follows
VDD VDD 0 pwl(0 0 10n {vdd})
VSS VSS 0 0
ICTL VDD ICTL pwl(0 0 10n {istart})

XRING VDD VSS ICTL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TC TF catro_ring

* sampler D pin on every tap
XCD0 T0 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD1 T1 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD2 T2 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD3 T3 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD4 T4 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD5 T5 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD6 T6 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD7 T7 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD8 T8 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD9 T9 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD10 T10 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD11 T11 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD12 T12 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD13 T13 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92
XCD14 T14 0 sky130_fd_pr__cap_mim_m3_1 w=0.92 l=0.92

* five flop clock pins and wire on tc, one on tf
XCTC TC 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCTF TF 0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.save v(vdd) v(t0) v(t2)

.control
set num_threads=1
* step check at ss_1v62_m40c: start 78.43 ns and mode 0.9726 at 20 ps, 78.41 ns and 0.9725 at 5 ps
tran 20p 150n

* T0 and T2 for the oscillation mode, which the post script measures
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(t0) v(t2)

* start_ns is the time from the end of the ramp (10 ns) to the first T0 rise through 90% of VDD
* after which every period, at 90% rises and at 10% falls, is within 2% of the last
let high = 0.9 * v(vdd)[length(v(vdd)) - 1]
let low = 0.1 * v(vdd)[length(v(vdd)) - 1]
let n = length(v(t0))
let above = v(t0) gt $&high
let below = v(t0) lt $&low
let up = above[1,n-1] - above[0,n-2]
let down = below[1,n-1] - below[0,n-2]
let count = mean(up gt 0.5) * (n - 1) - 1
let fall_count = mean(down gt 0.5) * (n - 1) - 1
if fall_count < count
  let count = fall_count
end
if count > 60
  let count = 60
end
if count < 4
  echo "ring did not start"
else
  let rises = vector(60)
  let falls = vector(60)
  let k = 1
  while k <= count
    let tr = -1
    let tf = -1
    meas tran tr when v(t0)=$&high rise=$&k
    meas tran tf when v(t0)=$&low fall=$&k
    let rises[k - 1] = tr
    let falls[k - 1] = tf
    let k = k + 1
  end
  let last = rises[count - 1] - rises[count - 2]
  let first = count - 2
  let j = count - 2
  while j >= 1
    let pr = rises[j] - rises[j - 1]
    let pf = falls[j] - falls[j - 1]
    if abs(pr - last) > 0.02 * last or abs(pf - last) > 0.02 * last
      break
    end
    let first = j - 1
    let j = j - 1
  end
  let start_ns = (rises[first] - 10e-9) * 1e9
  echo "start_ns = $&start_ns"
end
rusage everything
.endc

.end
