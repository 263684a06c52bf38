* catro encoded phase against the rings' own tap crossings, one mismatch sample
.param stop=150n

* input, 0.9 V common mode
vinp inp_source 0 {0.9 + vdiff/2}
vinn inn_source 0 {0.9 - vdiff/2}

.include $ROOT/benches/frontend.inc
.include $ROOT/benches/clock_loads.inc

* samplers
xsamp_p vdd 0 clkb t_p0 t_p1 t_p2 t_p3 t_p4 t_p5 t_p6 t_p7 t_p8 t_p9 t_p10 t_p11 t_p12 t_p13 t_p14 ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13 ph_p14 catro_sampler
xsamp_n vdd 0 clkb t_n0 t_n1 t_n2 t_n3 t_n4 t_n5 t_n6 t_n7 t_n8 t_n9 t_n10 t_n11 t_n12 t_n13 t_n14 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8 ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 catro_sampler

vtest test 0 0
vwin win_long 0 0

* logic in d_cosim
abridge_in [clk rst_b test win_long ph_p0 ph_p1 ph_p2 ph_p3 ph_p4 ph_p5 ph_p6 ph_p7 ph_p8 ph_p9 ph_p10 ph_p11 ph_p12 ph_p13 ph_p14 ph_n0 ph_n1 ph_n2 ph_n3 ph_n4 ph_n5 ph_n6 ph_n7 ph_n8 ph_n9 ph_n10 ph_n11 ph_n12 ph_n13 ph_n14 zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero] [d_clk d_rst_b d_test d_win_long d_ph_p0 d_ph_p1 d_ph_p2 d_ph_p3 d_ph_p4 d_ph_p5 d_ph_p6 d_ph_p7 d_ph_p8 d_ph_p9 d_ph_p10 d_ph_p11 d_ph_p12 d_ph_p13 d_ph_p14 d_ph_n0 d_ph_n1 d_ph_n2 d_ph_n3 d_ph_n4 d_ph_n5 d_ph_n6 d_ph_n7 d_ph_n8 d_ph_n9 d_ph_n10 d_ph_n11 d_ph_n12 d_ph_n13 d_ph_n14 d_gs_p0 d_gs_p1 d_gs_p2 d_hs_p d_gs_n0 d_gs_n1 d_gs_n2 d_hs_n d_ens_p d_ens_n d_ch_p3 d_ch_p4 d_ch_p5 d_ch_p6 d_ch_p7 d_ch_p8 d_ch_p9 d_ch_p10 d_ch_p11 d_ch_n3 d_ch_n4 d_ch_n5 d_ch_n6 d_ch_n7 d_ch_n8 d_ch_n9 d_ch_n10 d_ch_n11] bridge_in
.include $ROOT/benches/logic.inc

* XSPICE lowers trtol to 1 whenever A devices are present, which cuts the time
* step of the whole circuit; the A devices here are only the logic and its
* bridges, so the usual SPICE value is kept
.options xtrtol=7

* the same 20 ps step as the converter benches, checked there against 5 ps
.tran 20p {stop}
.save v(clk) v(t_p0) v(t_p1) v(t_p2) v(t_p3) v(t_p4) v(t_p5) v(t_p6) v(t_p7) v(t_p8) v(t_p9) v(t_p10) v(t_p11) v(t_p12) v(t_p13) v(t_p14) v(t_n0) v(t_n1) v(t_n2) v(t_n3) v(t_n4) v(t_n5) v(t_n6) v(t_n7) v(t_n8) v(t_n9) v(t_n10) v(t_n11) v(t_n12) v(t_n13) v(t_n14)
+ v(xsamp_p.clkl) v(xsamp_n.clkl) v(phase_p0) v(phase_n0) v(phase_p1) v(phase_n1) v(phase_p2) v(phase_n2) v(phase_p3) v(phase_n3) v(phase_p4) v(phase_n4) v(garbled)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage everything
linearize
wrdata converter.txt clk t_p0 t_p1 t_p2 t_p3 t_p4 t_p5 t_p6 t_p7 t_p8 t_p9 t_p10 t_p11 t_p12 t_p13 t_p14 t_n0 t_n1 t_n2 t_n3 t_n4 t_n5 t_n6 t_n7 t_n8 t_n9 t_n10 t_n11 t_n12 t_n13 t_n14 xsamp_p.clkl xsamp_n.clkl phase_p0 phase_n0 phase_p1 phase_n1 phase_p2 phase_n2 phase_p3 phase_n3 phase_p4 phase_n4 garbled
.endc
.end
