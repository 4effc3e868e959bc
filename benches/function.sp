jerwin function: calibration by jerwin_cal in d_cosim, then the strongest input through every cell
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/cal_logic.spice

vsup vdd_s 0 {vdd}

* calibration logic on a 5 kHz clock, reset released at 50 us
vclk clk 0 pulse(0 {vdd} 100u 1n 1n 100u 200u)
vrst rst_n 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 50u 0 50.001u {vdd})

* lateral excitation never requested, so ex_sel stays 00
vex_req1 ex_req1 0 0
vex_req0 ex_req0 0 0

* Normal operation is timed from the rise of done, because the calibration
* takes as many clocks as its decisions need. v(since) counts the seconds
* since done rose, and the inputs and hyst_req are tables of it.
bsince 0 since i = {1n / vdd} * v(done)
csince since 0 1n
rsince since 0 1t

* hysteresis wanted from reset, off from 300 us, on again from 620 us
bhyst hyst_req 0 v = {vdd} * pwl(v(since), -1, 1, 300u, 1, 300.001u, 0, 620u, 0, 620.001u, 1, 1, 1)

* calibration with in3 at 30 nA and the rest at 10 nA, then 24 nA on in3
* against 20 nA on the last calibration winner, 24 nA through every cell
* from 300 us, 30 nA on in5 with hysteresis from 620 us and a 23 nA
* challenger on in2 from 660 us
bin0 in0 0 i = pwl(v(since), -1, 10n, 0, 10n, 1u, 20n, 300u, 20n, 301u, 24n, 340u, 24n, 341u, 20n, 1, 20n)
bin1 in1 0 i = pwl(v(since), -1, 10n, 0, 10n, 1u, 20n, 340u, 20n, 341u, 24n, 380u, 24n, 381u, 20n, 1, 20n)
bin2 in2 0 i = pwl(v(since), -1, 10n, 0, 10n, 1u, 20n, 380u, 20n, 381u, 24n, 420u, 24n, 421u, 20n, 660u, 20n, 661u, 23n, 1, 23n)
bin3 in3 0 i = pwl(v(since), -1, 30n, 0, 30n, 1u, 24n, 300u, 24n, 301u, 20n, 420u, 20n, 421u, 24n, 460u, 24n, 461u, 20n, 1, 20n)
bin4 in4 0 i = pwl(v(since), -1, 10n, 0, 10n, 1u, 20n, 460u, 20n, 461u, 24n, 500u, 24n, 501u, 20n, 1, 20n)
bin5 in5 0 i = pwl(v(since), -1, 10n, 0, 10n, 1u, 20n, 500u, 20n, 501u, 24n, 540u, 24n, 541u, 20n, 620u, 20n, 621u, 30n, 660u, 30n, 661u, 20n, 1, 20n)
bin6 in6 0 i = pwl(v(since), -1, 10n, 0, 10n, 1u, 20n, 540u, 20n, 541u, 24n, 580u, 24n, 581u, 20n, 1, 20n)
bin7 in7 0 i = pwl(v(since), -1, 10n, 0, 10n, 1u, 20n, 580u, 20n, 581u, 24n, 620u, 24n, 621u, 20n, 1, 20n)

.control
set num_threads=1
* The default sparse solver, not KLU: on the drawn core, where each diffusion
* node couples to its cmp and fb_n, KLU had not finished in 20 minutes a run
* that this solver ends in under 2 (doc/failures.rst).

* The plain op of this netlist fails before gmin stepping finds it, and its
* message would then be reported again for the stop below.
option noopiter

* logic image in the run folder, no stale one left behind
shell rm -f jerwin_cal.vvp
shell iverilog -g2012 -o jerwin_cal.vvp $ROOT/benches/timescale.sv $ROOT/rtl/jerwin_cal.sv

* at 1 us steps the flags and decisions match those at 0.25 us, and at 2 us
* those at 1 us at all three corners (the same codes, clocks and logic events
* in the same order, some logic inputs seen up to 0.3 us later), in about
* two thirds of the time (110 against 161 CPU-seconds at tt)
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7) v(since)
stop when v(since) > 720u
tran 2u 8m
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata function.txt v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
eprvcd clk_l rst_n_l done_l cal_l hyst_en_l ex_sel1_l ex_sel0_l range_err_l stall_err_l thr_low_l
+ code0_0_l code0_1_l code0_2_l code0_3_l code1_0_l code1_1_l code1_2_l code1_3_l
+ code2_0_l code2_1_l code2_2_l code2_3_l code3_0_l code3_1_l code3_2_l code3_3_l
+ code4_0_l code4_1_l code4_2_l code4_3_l code5_0_l code5_1_l code5_2_l code5_3_l
+ code6_0_l code6_1_l code6_2_l code6_3_l code7_0_l code7_1_l code7_2_l code7_3_l > function.vcd
.endc
.end
