* catro_ring, extracted by Magic
.subckt catro_ring VDD VSS ICTL T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 TC TF
X41 n1 n0 sp1 VDD sky130_fd_pr__pfet_01v8 ad=0.27405 pd=2.18 as=0.5481 ps=4.36 w=1.89 l=0.15
X91 n0 n14 sn0 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3654 pd=3.1 as=0.3654 ps=3.1 w=1.26 l=0.15
Cw33 ICTL n0 2.158e-16
Cw277 VDD n0 5.5934e-16
Cw352 VSS n0 2.68481e-15
Cw513 n0 n13 6.6654e-16
Cw514 n0 n14 1.30611e-15
Cw515 n0 sn0 1.8515e-16
Cw600 n1 n14 3.3e-16
Cw601 sn0 VSS 1.1e-15
Cw602 n01 VSS 2.2e-15
Cw603 b0 n0 0.15671f
.ends catro_ring
.subckt catro_gm VDD VSS INP INN IREF ICTL_P ICTL_N
C1 n0 VSS 1e-12
.ends catro_gm
