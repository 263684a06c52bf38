.subckt catro_gm VDD VSS INP INN IREF ICTL_P ICTL_N
* bias
XNREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=18.2 l=1 $ 10 uA in
XNTP SP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=64.5 l=1
XNFOLD FP SP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
XRDEG SP SN VSS sky130_fd_pr__res_high_po w=0.69 l=19.8
.ends catro_gm
