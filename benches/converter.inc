* whole converter around the core, included by the sine deck and the dc command
* the including deck drives inp_source and inn_source and sets .param stop
.include $ROOT/cells/catro_core.spice

* supplies, the core alone on vcore
vcore vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* input through the 200 ohm source
rinp inp_source inp 200
rinn inn_source inn 200

* bias reference
iref vdd_bench iref 10u

* sample clock with real edges
vclk clk_source 0 pulse(0 {vdd} 2n 100p 100p 3.025n 6.25n)
xclkdrv clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__clkbuf_4

* reset released at 10 ns, normal mode
vrst rst_b 0 pwl(0 0 10n 0 10.1n {vdd})
vtest test 0 0
vwin win_long 0 0

xcore vdd 0 inp inn iref clk en clr_b ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13 ph_p14 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8 ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 gs_p0 gs_p1 gs_p2 hs_p gs_n0 gs_n1 gs_n2 hs_n ens_p ens_n ch_p3 ch_p4 ch_p5 ch_p6 ch_p7 ch_p8 ch_p9 ch_p10 ch_p11 ch_n3 ch_n4 ch_n5 ch_n6 ch_n7 ch_n8 ch_n9 ch_n10 ch_n11 catro_core

* the rings start from alternate levels on their nodes, so no run waits for them to start
.ic v(xcore.xring_p.n0)={0} v(xcore.xring_p.n1)={vdd} v(xcore.xring_p.n2)={0} v(xcore.xring_p.n3)={vdd} v(xcore.xring_p.n4)={0}
+ v(xcore.xring_p.n5)={vdd} v(xcore.xring_p.n6)={0} v(xcore.xring_p.n7)={vdd} v(xcore.xring_p.n8)={0} v(xcore.xring_p.n9)={vdd}
+ v(xcore.xring_p.n10)={0} v(xcore.xring_p.n11)={vdd} v(xcore.xring_p.n12)={0} v(xcore.xring_p.n13)={vdd} v(xcore.xring_p.n14)={0}
+ v(xcore.xring_n.n0)={0} v(xcore.xring_n.n1)={vdd} v(xcore.xring_n.n2)={0} v(xcore.xring_n.n3)={vdd} v(xcore.xring_n.n4)={0}
+ v(xcore.xring_n.n5)={vdd} v(xcore.xring_n.n6)={0} v(xcore.xring_n.n7)={vdd} v(xcore.xring_n.n8)={0} v(xcore.xring_n.n9)={vdd}
+ v(xcore.xring_n.n10)={0} v(xcore.xring_n.n11)={vdd} v(xcore.xring_n.n12)={0} v(xcore.xring_n.n13)={vdd} v(xcore.xring_n.n14)={0}

* logic in d_cosim
abridge_in [clk rst_b test win_long ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13 ph_p14 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8 ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 gs_p0 gs_p1 gs_p2 hs_p gs_n0 gs_n1 gs_n2 hs_n ens_p ens_n ch_p3 ch_p4 ch_p5 ch_p6 ch_p7 ch_p8 ch_p9 ch_p10 ch_p11 ch_n3 ch_n4 ch_n5 ch_n6 ch_n7 ch_n8 ch_n9 ch_n10 ch_n11] [d_clk d_rst_b d_test d_win_long d_ph_p0 d_ph_p1 d_ph_p2 d_ph_p3 d_ph_p4 d_ph_p5 d_ph_p6 d_ph_p7 d_ph_p8 d_ph_p9 d_ph_p10 d_ph_p11 d_ph_p12 d_ph_p13 d_ph_p14 d_ph_n0 d_ph_n1 d_ph_n2 d_ph_n3 d_ph_n4 d_ph_n5 d_ph_n6 d_ph_n7 d_ph_n8 d_ph_n9 d_ph_n10 d_ph_n11 d_ph_n12 d_ph_n13 d_ph_n14 d_gs_p0 d_gs_p1 d_gs_p2 d_hs_p d_gs_n0 d_gs_n1 d_gs_n2 d_hs_n d_ens_p d_ens_n d_ch_p3 d_ch_p4 d_ch_p5 d_ch_p6 d_ch_p7 d_ch_p8 d_ch_p9 d_ch_p10 d_ch_p11 d_ch_n3 d_ch_n4 d_ch_n5 d_ch_n6 d_ch_n7 d_ch_n8 d_ch_n9 d_ch_n10 d_ch_n11] bridge_in
.include $ROOT/benches/logic.inc

* the logic's output drivers
xendrv en_logic 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__buf_2
xclrdrv clr_b_logic 0 0 vdd_bench vdd_bench clr_b sky130_fd_sc_hd__buf_2

* XSPICE lowers trtol to 1 whenever A devices are present, which cuts the time
* step of the whole circuit; the A devices here are only the logic and its
* bridges, so the usual SPICE value is kept
* KLU factors the whole converter's matrix 1.8 times faster than the default
* solver, with the same time points and supply current in a 60 ns level run
.options xtrtol=7 klu

* step check, sine input, 110 ns at tt: code and phase errors were 1 and 1 LSB at
* both 5 ps and 20 ps on both rings, the ring period 0.6% longer at 20 ps, and the
* analysis took 1142 s at 5 ps against 343 s at 20 ps
.tran 20p {stop}
.save v(clk) v(xcore.t_p0) v(xcore.t_p1) v(xcore.t_p2) v(xcore.t_p3) v(xcore.t_p4) v(xcore.t_p5) v(xcore.t_p6) v(xcore.t_p7) v(xcore.t_p8) v(xcore.t_p9) v(xcore.t_p10) v(xcore.t_p11) v(xcore.t_p12) v(xcore.t_p13) v(xcore.t_p14) v(xcore.t_n0) v(xcore.t_n1) v(xcore.t_n2) v(xcore.t_n3) v(xcore.t_n4) v(xcore.t_n5) v(xcore.t_n6) v(xcore.t_n7) v(xcore.t_n8) v(xcore.t_n9) v(xcore.t_n10) v(xcore.t_n11) v(xcore.t_n12) v(xcore.t_n13) v(xcore.t_n14)
+ v(xcore.xsamp_p.clkl) v(xcore.xsamp_n.clkl) i(vcore)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(phase_p0) v(phase_n0) v(phase_p1) v(phase_n1) v(phase_p2) v(phase_n2) v(phase_p3) v(phase_n3) v(phase_p4) v(phase_n4) v(garbled) v(err)
+ v(adv_p0) v(adv_n0) v(adv_p1) v(adv_n1) v(adv_p2) v(adv_n2) v(adv_p3) v(adv_n3) v(adv_p4) v(adv_n4) v(adv_p5) v(adv_n5) v(adv_p6) v(adv_n6) v(adv_p7) v(adv_n7)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage everything
let idd = -i(vcore)
linearize
wrdata converter.txt clk xcore.t_p0 xcore.t_p1 xcore.t_p2 xcore.t_p3 xcore.t_p4 xcore.t_p5 xcore.t_p6 xcore.t_p7 xcore.t_p8 xcore.t_p9 xcore.t_p10 xcore.t_p11 xcore.t_p12 xcore.t_p13 xcore.t_p14 xcore.t_n0 xcore.t_n1 xcore.t_n2 xcore.t_n3 xcore.t_n4 xcore.t_n5 xcore.t_n6 xcore.t_n7 xcore.t_n8 xcore.t_n9 xcore.t_n10 xcore.t_n11 xcore.t_n12 xcore.t_n13 xcore.t_n14 xcore.xsamp_p.clkl xcore.xsamp_n.clkl idd dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 phase_p0 phase_n0 phase_p1 phase_n1 phase_p2 phase_n2 phase_p3 phase_n3 phase_p4 phase_n4 garbled err adv_p0 adv_n0 adv_p1 adv_n1 adv_p2 adv_n2 adv_p3 adv_n3 adv_p4 adv_n4 adv_p5 adv_n5 adv_p6 adv_n6 adv_p7 adv_n7
.endc
