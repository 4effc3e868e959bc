jerwin core: the extracted wta_core with bias_gen and eight comparators, 20 and 30 nA swapped between cells 1 and 6
.include spice/bias_gen.spice
.include spice/winner_comp.spice

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* bias generator on its own pins
xbias vdd 0 ibias iref v_pcas v_ncas v_tail v_thr v_dac 0 0 v_h bias_gen
ibias ibias 0 20n
rl_ibias ibias 0 1g
cl_ibias ibias 0 200f
iref vdd iref 20n
rl_iref iref 0 1g
cl_iref iref 0 200f

* core, v_i left to the trim dacs, which this bench omits
xcore vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 v_i0 v_i1 v_i2 v_i3 v_i4 v_i5
+ v_i6 v_i7 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 fb_n0 fb_n1 fb_n2 fb_n3
+ fb_n4 fb_n5 fb_n6 fb_n7 iwin ibias v_pcas v_ncas v_tail iref cal wta_rst v_h wta_core
xload_win iwin iwin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparators, each flag into an inv_1 sized load
xcomp0 vdd 0 cmp0 v_thr thr_low hyst_en flag0 fb_n0 winner_comp
xcomp1 vdd 0 cmp1 v_thr thr_low hyst_en flag1 fb_n1 winner_comp
xcomp2 vdd 0 cmp2 v_thr thr_low hyst_en flag2 fb_n2 winner_comp
xcomp3 vdd 0 cmp3 v_thr thr_low hyst_en flag3 fb_n3 winner_comp
xcomp4 vdd 0 cmp4 v_thr thr_low hyst_en flag4 fb_n4 winner_comp
xcomp5 vdd 0 cmp5 v_thr thr_low hyst_en flag5 fb_n5 winner_comp
xcomp6 vdd 0 cmp6 v_thr thr_low hyst_en flag6 fb_n6 winner_comp
xcomp7 vdd 0 cmp7 v_thr thr_low hyst_en flag7 fb_n7 winner_comp
xlp0 flag_b0 flag0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln0 flag_b0 flag0 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlp1 flag_b1 flag1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln1 flag_b1 flag1 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlp2 flag_b2 flag2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln2 flag_b2 flag2 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlp3 flag_b3 flag3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln3 flag_b3 flag3 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlp4 flag_b4 flag4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln4 flag_b4 flag4 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlp5 flag_b5 flag5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln5 flag_b5 flag5 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlp6 flag_b6 flag6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln6 flag_b6 flag6 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xlp7 flag_b7 flag7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln7 flag_b7 flag7 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* digital inputs through 1 kohm, hysteresis on
vhyst d_hyst_en 0 {vdd}
r_hyst_en d_hyst_en hyst_en 1k
vthr d_thr_low 0 0
r_thr_low d_thr_low thr_low 1k
vcal d_cal 0 0
r_cal d_cal cal 1k
vrst d_wta_rst 0 0
r_wta_rst d_wta_rst wta_rst 1k

* sensors, 1 Gohm and 200 fF at every pin
* 30 nA moves to cell 6 at 50 us and back at 110 us, the other six well below
iin1 in1 0 pwl(0 30n 50u 30n 51u 20n 110u 20n 111u 30n)
iin6 in6 0 pwl(0 20n 50u 20n 51u 30n 110u 30n 111u 20n)
iin0 in0 0 10n
iin2 in2 0 10n
iin3 in3 0 10n
iin4 in4 0 10n
iin5 in5 0 10n
iin7 in7 0 10n
rl_in0 in0 0 1g
cl_in0 in0 0 200f
rl_in1 in1 0 1g
cl_in1 in1 0 200f
rl_in2 in2 0 1g
cl_in2 in2 0 200f
rl_in3 in3 0 1g
cl_in3 in3 0 200f
rl_in4 in4 0 1g
cl_in4 in4 0 200f
rl_in5 in5 0 1g
cl_in5 in5 0 200f
rl_in6 in6 0 1g
cl_in6 in6 0 200f
rl_in7 in7 0 1g
cl_in7 in7 0 200f

.control
set num_threads=1
* KLU in place of the default sparse solver: the same figures in less time
option klu
save v(cmp1) v(cmp6)
* 100 ns steps as in the whole circuit's selection bench; the swap times
* came within 0.01 us of those at 20 ns steps
tran 100n 171u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata core.txt v(cmp1) v(cmp6)
.endc
.end
