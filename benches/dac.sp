jerwin dac: the extracted trim dac with its bias generator, codes 0, 1, 2, 4, 8 and 15 into a v_i held at the winner's level
.include spice/bias_gen.spice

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

* winner replica: m1 on its 20 nA input sets v_c, m2 carries the 40 nA tail
* from v_c, and its gate is the winner's v_i
xm1a v_c v_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b v_c v_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
iin vdd v_c 20n
xm2 v_win v_win v_c 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
itail v_c 0 40n
iwin vdd v_win 40n

* v_i follows the replica through a buffer, so the dac current leaves the
* replica untouched
ehold held 0 v_win 0 1
vsense held v_i 0

xdac vdd 0 v_i v_dac b0 b1 b2 b3 trim_dac

* codes 0, 1, 2, 4, 8 and 15 in windows of 200 us, each bit through 1 kohm
* A code step moves the unit drains, which kicks v_dac, and the line
* recovers with a time constant near 35 us at ff_hot, so every window is
* long enough to settle.
vb0 d_b0 0 pwl(0 0 200u 0 200.001u {vdd} 400u {vdd} 400.001u 0 1000u 0 1000.001u {vdd} 1200u {vdd})
vb1 d_b1 0 pwl(0 0 400u 0 400.001u {vdd} 600u {vdd} 600.001u 0 1000u 0 1000.001u {vdd} 1200u {vdd})
vb2 d_b2 0 pwl(0 0 600u 0 600.001u {vdd} 800u {vdd} 800.001u 0 1000u 0 1000.001u {vdd} 1200u {vdd})
vb3 d_b3 0 pwl(0 0 800u 0 800.001u {vdd} 1200u {vdd})
r_b0 d_b0 b0 1k
r_b1 d_b1 b1 1k
r_b2 d_b2 b2 1k
r_b3 d_b3 b3 1k

* Gear integration, because trapezoidal steps ring on the steered drain
* nodes, whose only capacitance is their junctions.
.options method=gear

.control
set num_threads=1
save i(vsense) v(v_i) v(v_c)
tran 100n 1200u 0 1u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dac.txt i(vsense) v(v_i) v(v_c)
.endc
.end
