* jerwin test fixture: the device under test with its pin loads
* The deck includes spice/jerwin.spice first and defines vdd_s, the input
* sources on in0 to in7, the drives d_cal, d_wta_rst, d_thr_low, d_hyst_en,
* d_ex_sel0 and d_ex_sel1, and the code drives d_code0_0 to d_code7_3
* (benches/codes.spice).



* supply, 1 ohm of package and grid
rsup vdd_s vdd 1

* sensor loads, 1 Gohm and 200 fF at every pin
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
rl_ibias ibias 0 1g
cl_ibias ibias 0 200f

* bias currents
* iref must match the level that the sensors draw through their mirrors.
* A 20 nA sensor draws 20.4 nA with its pin load at 0.42 V, and the iref
* pin load at about 0.96 V takes 1 nA of iref, so the source gives 21.4 nA.
ibias ibias 0 20n
iref vdd iref 21.4n
rl_iref iref 0 1g
cl_iref iref 0 200f

* iwin into an nmos diode
xload_win iwin iwin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* digital inputs through 1 kohm
r_cal d_cal cal 1k
r_wta_rst d_wta_rst wta_rst 1k
r_thr_low d_thr_low thr_low 1k
r_hyst_en d_hyst_en hyst_en 1k
r_ex_sel0 d_ex_sel0 ex_sel0 1k
r_ex_sel1 d_ex_sel1 ex_sel1 1k
r_code0_0 d_code0_0 code0_0 1k
r_code0_1 d_code0_1 code0_1 1k
r_code0_2 d_code0_2 code0_2 1k
r_code0_3 d_code0_3 code0_3 1k
r_code1_0 d_code1_0 code1_0 1k
r_code1_1 d_code1_1 code1_1 1k
r_code1_2 d_code1_2 code1_2 1k
r_code1_3 d_code1_3 code1_3 1k
r_code2_0 d_code2_0 code2_0 1k
r_code2_1 d_code2_1 code2_1 1k
r_code2_2 d_code2_2 code2_2 1k
r_code2_3 d_code2_3 code2_3 1k
r_code3_0 d_code3_0 code3_0 1k
r_code3_1 d_code3_1 code3_1 1k
r_code3_2 d_code3_2 code3_2 1k
r_code3_3 d_code3_3 code3_3 1k
r_code4_0 d_code4_0 code4_0 1k
r_code4_1 d_code4_1 code4_1 1k
r_code4_2 d_code4_2 code4_2 1k
r_code4_3 d_code4_3 code4_3 1k
r_code5_0 d_code5_0 code5_0 1k
r_code5_1 d_code5_1 code5_1 1k
r_code5_2 d_code5_2 code5_2 1k
r_code5_3 d_code5_3 code5_3 1k
r_code6_0 d_code6_0 code6_0 1k
r_code6_1 d_code6_1 code6_1 1k
r_code6_2 d_code6_2 code6_2 1k
r_code6_3 d_code6_3 code6_3 1k
r_code7_0 d_code7_0 code7_0 1k
r_code7_1 d_code7_1 code7_1 1k
r_code7_2 d_code7_2 code7_2 1k
r_code7_3 d_code7_3 code7_3 1k

* flag loads, each an inverter sized as the hd library's inv_1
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

xdut vdd 0 in0 in1 in2 in3 in4 in5 in6 in7 ibias iref iwin flag0 flag1 flag2
+ flag3 flag4 flag5 flag6 flag7 cal wta_rst thr_low hyst_en code0_0 code0_1
+ code0_2 code0_3 code1_0 code1_1 code1_2 code1_3 code2_0 code2_1 code2_2
+ code2_3 code3_0 code3_1 code3_2 code3_3 code4_0 code4_1 code4_2 code4_3
+ code5_0 code5_1 code5_2 code5_3 code6_0 code6_1 code6_2 code6_3 code7_0
+ code7_1 code7_2 code7_3 ex_sel0 ex_sel1 jerwin
