jerwin comparator: the extracted winner_comp alone, fed by a cell's 3x copy, through every copy level and mode
.include spice/bias_gen.spice
.include spice/winner_comp.spice

vsup vdd_s 0 {vdd}
rsup vdd_s vdd 1

* bias generator on its own pins
xbias vdd 0 ibias iref v_pcas v_ncas v_tail v_thr v_dac 0 0 v_h bias_gen
ibias ibias 0 20n
rl_ibias ibias 0 1g
cl_ibias ibias 0 200f
iref vdd iref 21.4n
rl_iref iref 0 1g
cl_iref iref 0 200f

* output mirror of a cell, the diode and its 3x copy
xm3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a cmp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b cmp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c cmp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diode current, 0, 0.2, 0.5 and 1 of the 40 nA tail, a level every 120 us
idiode d2 0 pwl(0 0 120u 0 121u 8n 240u 8n 241u 20n 360u 20n 361u 40n)
rl_d2 d2 0 1g
cl_d2 d2 0 200f

xcomp vdd 0 cmp v_thr thr_low hyst_en flag fb_n winner_comp

* modes through 1 kohm, a case every 30 us: thr_low hyst_en 00 01 11 10
vthr d_thr_low 0 pulse(0 {vdd} 60u 1n 1n 59.999u 120u)
r_thr_low d_thr_low thr_low 1k
vhyst d_hyst_en 0 pulse(0 {vdd} 30u 1n 1n 59.999u 120u)
r_hyst_en d_hyst_en hyst_en 1k

* flag into an inv_1 sized inverter
xlp flag_b flag vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xln flag_b flag 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* fb_n into the cell's feedback switch and its inverter
xm7 vdd fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p fb fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n fb fb_n 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(cmp) v(flag) v(fb_n)
tran 100n 480u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata comp.txt v(cmp) v(flag) v(fb_n)
.endc
.end
