* gm and both rings with their bench sources, included by the bubbles and testmode
* decks and the knots run of the dc command; the including deck drives inp_source and
* inn_source and loads the taps

* supplies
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
xclkroot clk 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_8
cclkb clkb 0 25f

* reset released at 10 ns
vrst rst_b 0 pwl(0 0 10n 0 10.1n {vdd})
vzero zero 0 0

* transconductor and rings
xgm vdd 0 inp inn iref ictl_p ictl_n catro_gm
xring_p vdd 0 ictl_p t_p0 t_p1 t_p2 t_p3 t_p4 t_p5 t_p6 t_p7 t_p8 t_p9 t_p10 t_p11 t_p12 t_p13 t_p14 tc_p tf_p catro_ring
xring_n vdd 0 ictl_n t_n0 t_n1 t_n2 t_n3 t_n4 t_n5 t_n6 t_n7 t_n8 t_n9 t_n10 t_n11 t_n12 t_n13 t_n14 tc_n tf_n catro_ring

* the rings start from alternate levels on their nodes, so no run waits for them to start
.ic v(xring_p.n0)={0} v(xring_p.n1)={vdd} v(xring_p.n2)={0} v(xring_p.n3)={vdd} v(xring_p.n4)={0}
+ v(xring_p.n5)={vdd} v(xring_p.n6)={0} v(xring_p.n7)={vdd} v(xring_p.n8)={0} v(xring_p.n9)={vdd}
+ v(xring_p.n10)={0} v(xring_p.n11)={vdd} v(xring_p.n12)={0} v(xring_p.n13)={vdd} v(xring_p.n14)={0}
+ v(xring_n.n0)={0} v(xring_n.n1)={vdd} v(xring_n.n2)={0} v(xring_n.n3)={vdd} v(xring_n.n4)={0}
+ v(xring_n.n5)={vdd} v(xring_n.n6)={0} v(xring_n.n7)={vdd} v(xring_n.n8)={0} v(xring_n.n9)={vdd}
+ v(xring_n.n10)={0} v(xring_n.n11)={vdd} v(xring_n.n12)={0} v(xring_n.n13)={vdd} v(xring_n.n14)={0}

* KLU factors the whole converter's matrix 1.8 times faster than the default
* solver, with the same time points and supply current in a 60 ns level run
.options klu
