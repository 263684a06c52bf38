catro transconductor input-referred noise over the band

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u

* differential input at 0.9 V common mode, 200 ohm source per side
VDIFF DIFF 0 dc 0 ac 1
EINP INPS 0 value={0.9 + v(diff) / 2}
EINN INNS 0 value={0.9 - v(diff) / 2}
RINP INPS INP 200
RINN INNS INN 200

* transconductor into the rings' bias diodes
* the rings are left unpowered, because a powered ring's operating point often fails to converge
XGM VDD VSS INP INN IREF ICTLP ICTLN catro_gm
XRP VSS VSS ICTLP TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TCP TFP catro_ring
XRN VSS VSS ICTLN TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TCN TFN catro_ring

.control
set num_threads=1
noise v(ictlp, ictln) VDIFF dec 20 10k 5meg
setplot noise2
let value = inoise_total * 1e6
echo "noise_uv = $&value"
rusage everything
.endc

.end
