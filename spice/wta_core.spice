* jerwin winner-take-all core, the drawn part of the network

.include wta_cell.spice
.include input_mirror.spice

.subckt wta_core vdd vss in0 in1 in2 in3 in4 in5 in6 in7 v_i0 v_i1 v_i2 v_i3
+ v_i4 v_i5 v_i6 v_i7 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 fb_n0 fb_n1
+ fb_n2 fb_n3 fb_n4 fb_n5 fb_n6 fb_n7 iwin v_fb v_pcas v_ncas v_tail v_ref cal
+ wta_rst v_h

* cells
xcell0 vdd vss v_i0 v_c cmp0 iwin v_fb fb_n0 dif0 wta_cell
xcell1 vdd vss v_i1 v_c cmp1 iwin v_fb fb_n1 dif1 wta_cell
xcell2 vdd vss v_i2 v_c cmp2 iwin v_fb fb_n2 dif2 wta_cell
xcell3 vdd vss v_i3 v_c cmp3 iwin v_fb fb_n3 dif3 wta_cell
xcell4 vdd vss v_i4 v_c cmp4 iwin v_fb fb_n4 dif4 wta_cell
xcell5 vdd vss v_i5 v_c cmp5 iwin v_fb fb_n5 dif5 wta_cell
xcell6 vdd vss v_i6 v_c cmp6 iwin v_fb fb_n6 dif6 wta_cell
xcell7 vdd vss v_i7 v_c cmp7 iwin v_fb fb_n7 dif7 wta_cell

* input mirrors
xmirror0 vdd vss in0 v_i0 v_pcas v_ncas v_ref cal cal_n dif0 gate0 input_mirror
xmirror1 vdd vss in1 v_i1 v_pcas v_ncas v_ref cal cal_n dif1 gate1 input_mirror
xmirror2 vdd vss in2 v_i2 v_pcas v_ncas v_ref cal cal_n dif2 gate2 input_mirror
xmirror3 vdd vss in3 v_i3 v_pcas v_ncas v_ref cal cal_n dif3 gate3 input_mirror
xmirror4 vdd vss in4 v_i4 v_pcas v_ncas v_ref cal cal_n dif4 gate4 input_mirror
xmirror5 vdd vss in5 v_i5 v_pcas v_ncas v_ref cal cal_n dif5 gate5 input_mirror
xmirror6 vdd vss in6 v_i6 v_pcas v_ncas v_ref cal cal_n dif6 gate6 input_mirror
xmirror7 vdd vss in7 v_i7 v_pcas v_ncas v_ref cal cal_n dif7 gate7 input_mirror

* lateral diffusors, gate v_h, off with v_h at vdd
* Each joins two diffusion nodes, which sit near vdd whatever the network
* decides, so the strength is the ratio of a diffusor to an output cascode.
xx0 ghost_l v_h dif0 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx1 dif0 v_h dif1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx2 dif1 v_h dif2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx3 dif2 v_h dif3 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx4 dif3 v_h dif4 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx5 dif4 v_h dif5 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx6 dif5 v_h dif6 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx7 dif6 v_h dif7 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xx8 dif7 v_h ghost_r vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ghost nodes beyond the ends, fed from the second cell's mirror gate
* The end then reflects about the end cell, as if the line went on. A ghost
* has no diffusor beyond it, so it takes two cascodes, and its feed is one
* quarter-area device, which carries about 1.6 times the mirror's copy in
* every corner. It drains a region at the end about as the line would, and
* keeps the gate load of mirrors 1 and 6 small.
xg0 ghost_l gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg1 vss v_pcas ghost_l vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg2 vss v_pcas ghost_l vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg3 ghost_r gate6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xg4 vss v_pcas ghost_r vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xg5 vss v_pcas ghost_r vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 40 nA, off while wta_rst is high
* Twice the largest input, so that the lone winner's loop is damped.
xt1 v_c wta_rst_n n_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2 n_tail v_tail vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mode inverters
xi1p cal_n cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n cal_n cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p wta_rst_n wta_rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi2n wta_rst_n wta_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* end dummies of the m1 and mirror rows
xd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends wta_core
