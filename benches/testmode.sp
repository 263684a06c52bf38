* catro test mode, 128-clock window with ring P at its lowest frequency
* the word is read about 60 ns after the window when ring P runs at 60 MHz, so the run lasts 1000 ns
.param stop=1000n

* input, 0.9 V common mode
vinp inp_source 0 0.7
vinn inn_source 0 1.1

.include $ROOT/benches/frontend.inc
.include $ROOT/benches/tap_loads.inc

* counters
xcount_p vdd 0 tc_p tf_p clkb en clr_b gs_p0 gs_p1 gs_p2 hs_p ens_p ch_p3 ch_p4 ch_p5 ch_p6 ch_p7 ch_p8 ch_p9 ch_p10 ch_p11 catro_counter
xcount_n vdd 0 tc_n tf_n clkb en clr_b gs_n0 gs_n1 gs_n2 hs_n ens_n ch_n3 ch_n4 ch_n5 ch_n6 ch_n7 ch_n8 ch_n9 ch_n10 ch_n11 catro_counter

* test mode from reset, short window
vtest test 0 {vdd}
vwin win_long 0 0

* logic in d_cosim
abridge_in [clk rst_b test win_long zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero gs_p0 gs_p1 gs_p2 hs_p gs_n0 gs_n1 gs_n2 hs_n ens_p ens_n ch_p3 ch_p4 ch_p5 ch_p6 ch_p7 ch_p8 ch_p9 ch_p10 ch_p11 ch_n3 ch_n4 ch_n5 ch_n6 ch_n7 ch_n8 ch_n9 ch_n10 ch_n11] [d_clk d_rst_b d_test d_win_long d_ph_p0 d_ph_p1 d_ph_p2 d_ph_p3 d_ph_p4 d_ph_p5 d_ph_p6 d_ph_p7 d_ph_p8 d_ph_p9 d_ph_p10 d_ph_p11 d_ph_p12 d_ph_p13 d_ph_p14 d_ph_n0 d_ph_n1 d_ph_n2 d_ph_n3 d_ph_n4 d_ph_n5 d_ph_n6 d_ph_n7 d_ph_n8 d_ph_n9 d_ph_n10 d_ph_n11 d_ph_n12 d_ph_n13 d_ph_n14 d_gs_p0 d_gs_p1 d_gs_p2 d_hs_p d_gs_n0 d_gs_n1 d_gs_n2 d_hs_n d_ens_p d_ens_n d_ch_p3 d_ch_p4 d_ch_p5 d_ch_p6 d_ch_p7 d_ch_p8 d_ch_p9 d_ch_p10 d_ch_p11 d_ch_n3 d_ch_n4 d_ch_n5 d_ch_n6 d_ch_n7 d_ch_n8 d_ch_n9 d_ch_n10 d_ch_n11] bridge_in
.include $ROOT/benches/logic.inc

* the logic's output drivers
xendrv en_logic 0 0 vdd_bench vdd_bench en sky130_fd_sc_hd__buf_2
xclrdrv clr_b_logic 0 0 vdd_bench vdd_bench clr_b sky130_fd_sc_hd__buf_2

* XSPICE lowers trtol to 1 whenever A devices are present, which cuts the time
* step of the whole circuit; the A devices here are only the logic and its
* bridges, so the usual SPICE value is kept
.options xtrtol=7

* step check at tt: the word matched its edges exactly at 20 ps (59 and 293) and at
* 40 ps (59 and 295), and 40 ps took 1758 s of analysis against 2953 s
.tran 40p {stop}
.save v(en) v(tc_p) v(tc_n) v(word_valid) v(word_p0) v(word_n0) v(word_p1) v(word_n1) v(word_p2) v(word_n2) v(word_p3) v(word_n3) v(word_p4) v(word_n4) v(word_p5) v(word_n5) v(word_p6) v(word_n6) v(word_p7) v(word_n7) v(word_p8) v(word_n8) v(word_p9) v(word_n9) v(word_p10) v(word_n10) v(word_p11) v(word_n11)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
rusage everything
linearize
wrdata testmode.txt en tc_p tc_n word_valid word_p0 word_n0 word_p1 word_n1 word_p2 word_n2 word_p3 word_n3 word_p4 word_n4 word_p5 word_n5 word_p6 word_n6 word_p7 word_n7 word_p8 word_n8 word_p9 word_n9 word_p10 word_n10 word_p11 word_n11
.endc
.end
