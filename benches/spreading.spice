* jerwin spreading fixture: the core and its bias generator with every v_i held
* The deck includes spice/jerwin.spice and defines vdd and the drives
* d_ex_sel0 and d_ex_sel1. The sources vs_hold0 to vs_hold7 hold every v_i
* at 0.2 V and read the current that reaches it, 20 nA enters cell 3 alone,
* and every other input carries only its pin load.

* Held low, every M2 is off and the tail pulls v_c to ground, so no M1
* conducts and each hold reads its output cascode alone, at the drain
* voltage of a cell that loses.
vs_hold0 s_v_i0 0 0.2
vs_hold1 s_v_i1 0 0.2
vs_hold2 s_v_i2 0 0.2
vs_hold3 s_v_i3 0 0.2
vs_hold4 s_v_i4 0 0.2
vs_hold5 s_v_i5 0 0.2
vs_hold6 s_v_i6 0 0.2
vs_hold7 s_v_i7 0 0.2

* sensors and their pin loads, as in the fixture
is_in3 s_in3 0 20n
rs_in0 s_in0 0 1g
cs_in0 s_in0 0 200f
rs_in1 s_in1 0 1g
cs_in1 s_in1 0 200f
rs_in2 s_in2 0 1g
cs_in2 s_in2 0 200f
rs_in3 s_in3 0 1g
cs_in3 s_in3 0 200f
rs_in4 s_in4 0 1g
cs_in4 s_in4 0 200f
rs_in5 s_in5 0 1g
cs_in5 s_in5 0 200f
rs_in6 s_in6 0 1g
cs_in6 s_in6 0 200f
rs_in7 s_in7 0 1g
cs_in7 s_in7 0 200f

* bias currents
is_bias s_ibias 0 20n
rs_ibias s_ibias 0 1g
cs_ibias s_ibias 0 200f
is_ref vdd s_iref 21.4n
rs_iref s_iref 0 1g
cs_iref s_iref 0 200f

* strength pins through 1 kohm, the network reset and calibration low
rs_ex_sel0 d_ex_sel0 s_ex_sel0 1k
rs_ex_sel1 d_ex_sel1 s_ex_sel1 1k
vs_cal s_cal 0 0
vs_rst s_wta_rst 0 0

* comparator inputs into diodes, feedback steered away
xs_load0 s_cmp0 s_cmp0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_load1 s_cmp1 s_cmp1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_load2 s_cmp2 s_cmp2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_load3 s_cmp3 s_cmp3 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_load4 s_cmp4 s_cmp4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_load5 s_cmp5 s_cmp5 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_load6 s_cmp6 s_cmp6 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_load7 s_cmp7 s_cmp7 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_loadw s_iwin s_iwin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
rs_fb s_fb_n vdd 1k

xs_bias vdd 0 s_ibias s_iref s_v_pcas s_v_ncas s_v_tail s_v_thr s_v_dac s_ex_sel0
+ s_ex_sel1 s_v_h bias_gen
xs_core vdd 0 s_in0 s_in1 s_in2 s_in3 s_in4 s_in5 s_in6 s_in7 s_v_i0 s_v_i1
+ s_v_i2 s_v_i3 s_v_i4 s_v_i5 s_v_i6 s_v_i7 s_cmp0 s_cmp1 s_cmp2 s_cmp3 s_cmp4
+ s_cmp5 s_cmp6 s_cmp7 s_fb_n s_fb_n s_fb_n s_fb_n s_fb_n s_fb_n s_fb_n s_fb_n
+ s_iwin s_ibias s_v_pcas s_v_ncas s_v_tail s_iref s_cal s_wta_rst s_v_h wta_core
