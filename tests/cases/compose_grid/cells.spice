* The cells of bench gm_dc
.subckt catro_ring VDD VSS ICTL
X0 ICTL ICTL VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=1
.ends
.subckt catro_gm VDD VSS INP INN IREF ICTL_P ICTL_N
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=18.2 l=1
XNTP SP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64.5 l=1
XRDEG SP SN VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
.ends catro_gm
