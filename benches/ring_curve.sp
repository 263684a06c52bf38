catro ring tuning curve from a bench current

.csparam half={vdd/2}

VDD VDD 0 {vdd}
VSS VSS 0 0
ICTL VDD ICTL 110u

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

* one stage held low in the operating point, so the ring starts in its fundamental mode
.ic v(xring.n0)=0

.save v(t0)

.control
set num_threads=1

* the sweep runs down from the top current and sizes each window and step from the last period
* step check at tt against a fixed 5 ps step timed over rises 10 to 14: 546.2, 370.3, 199.4 and
* 73.2 MHz at 110, 60, 30 and 14 uA here, 550.1, 370.6, 198.7 and 73.1 MHz there
* 5 uA steps down to 30 uA and 2 uA below, where the ff curve bends
compose currents values 170 165 160 155 150 145 140 135 130 125 120 115 110 105 100 95 90 85 80 75 70 65 60 55 50 45 40 35 30 28 26 24 22 20 18 16 14 12 10 8 6 4
let period = 4n
let last_current = 110
let k = 0
while k < length(currents)
  let current = currents[k]
  let guess = period * last_current / current * 1.5
  let found = 0
  let tries = 0
  while tries < 2
    let tstep = guess / 250
    let tstop = guess * 9
    let amps = current * 1e-6
    alter ictl dc = $&amps
    tran $&tstep $&tstop
    let start = -1
    let finish = -1
    meas tran start when v(t0)=$&half rise=3
    meas tran finish when v(t0)=$&half rise=7
    set edges = "$&start $&finish"
    setplot const
    compose edge values $edges
    if edge[0] > 0 and edge[1] > edge[0]
      let found = 1
      break
    end
    let guess = guess * 3
    let tries = tries + 1
  end
  set label = "$&current"
  if found
    let period = (edge[1] - edge[0]) / 4
    let frequency = 1e-6 / period
    let last_current = current
    echo "f_{$label}ua_mhz = $&frequency"
  else
    echo "ring stopped at {$label} uA"
    break
  end
  let k = k + 1
end

rusage everything
.endc

.end
