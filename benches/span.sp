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

.save v(vdd) i(vsp) i(vsn)
.save v(tp0) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tp8) v(tp9) v(tp10) v(tp11) v(tp12) v(tp13) v(tp14)
.save v(tn0) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7) v(tn8) v(tn9) v(tn10) v(tn11) v(tn12) v(tn13) v(tn14)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each run settles 10 ns, and catro.span times each ring from all 30 tap crossings a period
* after that, so 35 ns still give a figure at 30 MHz
* step check at tt: span 300.8 and 299.7 MHz, fmin 71.64 and 71.61 MHz at 5 ps and 20 ps
* vdiff plus
alter VINP dc = 1.1
alter VINN dc = 0.7
tran 20p 45n
wrdata span_plus.txt tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
meas tran in_least avg i(vsn) from=10n
let in_least = in_least * 1e6
echo "ictl_least_n_ua = $&in_least"

* vdiff minus
alter VINP dc = 0.7
alter VINN dc = 1.1
tran 20p 45n
wrdata span_minus.txt tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
meas tran ip_least avg i(vsp) from=10n
let ip_least = ip_least * 1e6
echo "ictl_least_p_ua = $&ip_least"

* vdiff zero
alter VINP dc = 0.9
alter VINN dc = 0.9
tran 20p 25n
wrdata span_zero.txt tp0 tp1 tp2 tp3 tp4 tp5 tp6 tp7 tp8 tp9 tp10 tp11 tp12 tp13 tp14 tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14
rusage everything
.endc

.end
