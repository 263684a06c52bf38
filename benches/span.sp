catro ring span between full-scale inputs

* supplies and bias
VDD VDD 0 {vdd}
VSS VSS 0 0
IREF VDD IREF 10u

* input, 200 ohm source per side
VINP INPS 0 0.9
VINN INNS 0 0.9
RINP INPS INP 200
RINN INNS INN 200

* 160 MHz sample clock with kit edges
VCLK CLKS 0 pulse(0 {vdd} 1n 100p 100p 3.025n 6.25n)
XCLK CLKS VSS VSS VDD VDD CLK sky130_fd_sc_hd__clkinv_2

* transconductor and rings
XGM VDD VSS INP INN IREF ICTLPG ICTLNG catro_gm
VSP ICTLPG ICTLP 0
VSN ICTLNG ICTLN 0
XRP VDD VSS ICTLP TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TCP TFP catro_ring
XRN VDD VSS ICTLN TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TCN TFN catro_ring

* samplers
XSP VDD VSS CLK TP0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14
+ PP0 PP1 PP2 PP3 PP4 PP5 PP6 PP7 PP8 PP9 PP10 PP11 PP12 PP13 PP14 catro_sampler
XSN VDD VSS CLK TN0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14
+ PN0 PN1 PN2 PN3 PN4 PN5 PN6 PN7 PN8 PN9 PN10 PN11 PN12 PN13 PN14 catro_sampler

* counter clock pins on TC, fine flop on TF
XCP0 TCP VSS VDD VSS VSS VDD VDD QCP0 sky130_fd_sc_hd__dfrtp_1
XCP1 TCP VSS VDD VSS VSS VDD VDD QCP1 sky130_fd_sc_hd__dfrtp_1
XCP2 TCP VSS VDD VSS VSS VDD VDD QCP2 sky130_fd_sc_hd__dfrtp_1
XCP3 TCP VSS VDD VSS VSS VDD VDD QCP3 sky130_fd_sc_hd__dfrtp_1
XCP4 TCP VSS VDD VSS VSS VDD VDD QCP4 sky130_fd_sc_hd__dfrtp_1
XFP TFP VSS VDD VSS VSS VDD VDD QFP sky130_fd_sc_hd__dfrtp_1
XCN0 TCN VSS VDD VSS VSS VDD VDD QCN0 sky130_fd_sc_hd__dfrtp_1
XCN1 TCN VSS VDD VSS VSS VDD VDD QCN1 sky130_fd_sc_hd__dfrtp_1
XCN2 TCN VSS VDD VSS VSS VDD VDD QCN2 sky130_fd_sc_hd__dfrtp_1
XCN3 TCN VSS VDD VSS VSS VDD VDD QCN3 sky130_fd_sc_hd__dfrtp_1
XCN4 TCN VSS VDD VSS VSS VDD VDD QCN4 sky130_fd_sc_hd__dfrtp_1
XFN TFN VSS VDD VSS VSS VDD VDD QFN sky130_fd_sc_hd__dfrtp_1

* the rings start from alternate levels on their nodes, so each run settles only its bias
.ic v(xrp.n0)={0} v(xrp.n1)={vdd} v(xrp.n2)={0} v(xrp.n3)={vdd} v(xrp.n4)={0}
+ v(xrp.n5)={vdd} v(xrp.n6)={0} v(xrp.n7)={vdd} v(xrp.n8)={0} v(xrp.n9)={vdd}
+ v(xrp.n10)={0} v(xrp.n11)={vdd} v(xrp.n12)={0} v(xrp.n13)={vdd} v(xrp.n14)={0}
+ v(xrn.n0)={0} v(xrn.n1)={vdd} v(xrn.n2)={0} v(xrn.n3)={vdd} v(xrn.n4)={0}
+ v(xrn.n5)={vdd} v(xrn.n6)={0} v(xrn.n7)={vdd} v(xrn.n8)={0} v(xrn.n9)={vdd}
+ v(xrn.n10)={0} v(xrn.n11)={vdd} v(xrn.n12)={0} v(xrn.n13)={vdd} v(xrn.n14)={0}

.save v(vdd) v(tp0) v(tn0) i(vsp) i(vsn)

.control
set num_threads=1
set failed = 0

* each run settles 10 ns, then times one T0 period of each ring, so 60 MHz still fits in 45 ns
* step check at tt: span 300.8 and 299.7 MHz, fmin 71.64 and 71.61 MHz at 5 ps and 20 ps
* vdiff plus
alter VINP dc = 1.1
alter VINN dc = 0.7
tran 20p 45n
let half = mean(v(vdd)) / 2
let pa = -1
let pb = -1
let na = -1
let nb = -1
meas tran pa when v(tp0)=$&half rise=1 td=10n
meas tran pb when v(tp0)=$&half rise=2 td=10n
meas tran na when v(tn0)=$&half rise=1 td=10n
meas tran nb when v(tn0)=$&half rise=2 td=10n
if pa > 0 and pb > pa and na > 0 and nb > na
  let fp = 1 / (pb - pa) / 1e6
  let fn = 1 / (nb - na) / 1e6
  set fp_plus = "$&fp"
  set fn_plus = "$&fn"
  meas tran in_least avg i(vsn) from=10n
  let in_least = in_least * 1e6
  set in_least = "$&in_least"
else
  set failed = 1
  echo "ring did not settle at vdiff plus"
end

* vdiff minus
alter VINP dc = 0.7
alter VINN dc = 1.1
tran 20p 45n
let half = mean(v(vdd)) / 2
let pa = -1
let pb = -1
let na = -1
let nb = -1
meas tran pa when v(tp0)=$&half rise=1 td=10n
meas tran pb when v(tp0)=$&half rise=2 td=10n
meas tran na when v(tn0)=$&half rise=1 td=10n
meas tran nb when v(tn0)=$&half rise=2 td=10n
if pa > 0 and pb > pa and na > 0 and nb > na
  let fp = 1 / (pb - pa) / 1e6
  let fn = 1 / (nb - na) / 1e6
  set fp_minus = "$&fp"
  set fn_minus = "$&fn"
  meas tran ip_least avg i(vsp) from=10n
  let ip_least = ip_least * 1e6
  set ip_least = "$&ip_least"
else
  set failed = 1
  echo "ring did not settle at vdiff minus"
end

* vdiff zero
alter VINP dc = 0.9
alter VINN dc = 0.9
tran 20p 25n
let half = mean(v(vdd)) / 2
let pa = -1
let pb = -1
let na = -1
let nb = -1
meas tran pa when v(tp0)=$&half rise=1 td=10n
meas tran pb when v(tp0)=$&half rise=2 td=10n
meas tran na when v(tn0)=$&half rise=1 td=10n
meas tran nb when v(tn0)=$&half rise=2 td=10n
if pa > 0 and pb > pa and na > 0 and nb > na
  let fp = 1 / (pb - pa) / 1e6
  let fn = 1 / (nb - na) / 1e6
  set fp_zero = "$&fp"
  set fn_zero = "$&fn"
else
  set failed = 1
  echo "ring did not settle at vdiff zero"
end

if $failed = 0
  let span_p = $fp_plus - $fp_minus
  let span_n = $fn_minus - $fn_plus
  echo "span_p_mhz = $&span_p"
  echo "span_n_mhz = $&span_n"
  echo "fmin_p_mhz = $fp_minus"
  echo "fmin_n_mhz = $fn_plus"
  echo "fmax_p_mhz = $fp_plus"
  echo "fmax_n_mhz = $fn_minus"
  echo "f0_p_mhz = $fp_zero"
  echo "f0_n_mhz = $fn_zero"
  echo "ictl_least_p_ua = $ip_least"
  echo "ictl_least_n_ua = $in_least"
end
rusage everything
.endc

.end
