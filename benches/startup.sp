catro ring start-up from a supply ramp

* supplies ramp from zero over 10 ns, bias follows
VDD VDD 0 pwl(0 0 10n {vdd})
VSS VSS 0 0
IREF VDD IREF pwl(0 0 10n 10u)

* input at zero, 200 ohm source per side
VINP INP_SRC 0 0.9
VINN INN_SRC 0 0.9
RINP INP_SRC INP 200
RINN INN_SRC INN 200

* transconductor and rings, taps loaded as in the converter
XGM VDD VSS INP INN IREF ICTLP ICTLN catro_gm
XRP VDD VSS ICTLP T_P0 T_P1 T_P2 T_P3 T_P4 T_P5 T_P6 T_P7 T_P8 T_P9 T_P10 T_P11 T_P12 T_P13 T_P14 TC_P TF_P catro_ring
XRN VDD VSS ICTLN T_N0 T_N1 T_N2 T_N3 T_N4 T_N5 T_N6 T_N7 T_N8 T_N9 T_N10 T_N11 T_N12 T_N13 T_N14 TC_N TF_N catro_ring
.include $ROOT/benches/tap_loads.inc
.include $ROOT/benches/clock_loads.inc

.save v(vdd) v(t_p0) v(t_p2) v(t_n0) v(t_n2)

.control
set num_threads=1
* step check at ff: start_ns was 19.3 ns at 10 ps and 18.7 ns at 20 ps
tran 20p 150n

* T0 and T2 of each ring for the oscillation mode, which the post script measures
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(t_p0) v(t_p2) v(t_n0) v(t_n2)

* start_ns is the time from the end of the ramp (10 ns) to the later ring's first T0 rise through 90% of VDD after which every period, at 90% rises and at 10% falls, is within 2% of the last
let high = 0.9 * v(vdd)[length(v(vdd)) - 1]
let low = 0.1 * v(vdd)[length(v(vdd)) - 1]
set start = 0
foreach ring t_p0 t_n0
  let n = length(v($ring))
  let above = v($ring) gt $&high
  let below = v($ring) lt $&low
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
  let rises = vector(60)
  let falls = vector(60)
  let k = 1
  while k <= count
    let tr = -1
    let tf = -1
    meas tran tr when v($ring)=$&high rise=$&k
    meas tran tf when v($ring)=$&low fall=$&k
    let rises[k - 1] = tr
    let falls[k - 1] = tf
    let k = k + 1
  end
  if count < 4
    echo "ring $ring did not start"
    set start = -1
    break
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
  let ring_start = (rises[first] - 10e-9) * 1e9
  if ring_start > $start
    set start = "$&ring_start"
  end
end
if $start >= 0
  echo "start_ns = $start"
end
rusage everything
.endc

.end
