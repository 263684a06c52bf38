catro transconductor currents over the full-scale input

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u

* differential input at 0.9 V common mode, 200 ohm source per side
VDIFF DIFF 0 0
EINP INPS 0 value={0.9 + v(diff) / 2}
EINN INNS 0 value={0.9 - v(diff) / 2}
RINP INPS INP 200
RINN INNS INN 200

* transconductor, each output into its ring
* the rings are left unpowered, because a powered ring's operating point often fails to converge,
* and at DC only the bias diode of a ring loads ICTL
VGM VDD VDDGM 0
XGM VDDGM VSS INP INN IREF OUTP OUTN catro_gm
VMP OUTP ICTLP 0
VMN OUTN ICTLN 0
XRP VSS VSS ICTLP TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TCP TFP catro_ring
XRN VSS VSS ICTLN TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TCN TFN catro_ring

.control
set num_threads=1

dc VDIFF -0.4 0.4 0.01
let ip = i(vmp) * 1e6
let in = i(vmn) * 1e6
let lowest = vecmin(ip)
if vecmin(in) < lowest
  let lowest = vecmin(in)
end

* knots every 100 mV
let k = 0
while k < 9
  let index = 10 * k
  let level = -400 + 100 * k
  if level < 0
    let name = -level
    set label = m$&name
  else
    set label = p$&level
  end
  let value = ip[index]
  echo "ictl_p_{$label}_ua = $&value"
  let value = in[index]
  echo "ictl_n_{$label}_ua = $&value"
  let k = k + 1
end
echo "ictl_min_ua = $&lowest"

* supply at zero input, with the 10 uA reference
let value = i(vgm)[40] * 1e6 + 10
echo "supply_ua = $&value"

* headroom with INP at 0.7 V, where ring N also takes its highest current
alter VDIFF dc = -0.4
op
let value = (v(xgm.sp) - @m.xgm.xntp.msky130_fd_pr__nfet_01v8[vdsat]) * 1000
echo "tail_margin_mv = $&value"
let value = (v(vdd) - v(ictln) - abs(@m.xgm.xpon.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1000
echo "mirror_margin_mv = $&value"
rusage everything
.endc

.end
