* jerwin winner-take-all cell

.subckt wta_cell vdd vss v_i v_c cmp iwin v_fb fb_n dif

* lazzaro pair
* M1 is two 8 um2 fingers, as drawn. Its eight gates are most of C(v_c),
* which the lone winner's loop damping needs small; the trim covers the
* larger offset.
xm1a v_i v_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1b v_i v_c vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 d2 v_i v_c vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small gate, keeps v_i under 30 fF

* loop damping
* About 5 fF from v_i to v_c helps damp the winner's loop, with the 40 nA
* tail and the small M1. The top plate takes v_i, so the bottom plate's
* substrate capacitance lands on v_c.
xcd v_i v_c sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* output mirror
* Wide and short for a small vsg, which leaves the m2 drain headroom above
* v_c at 1.62 V.
xm3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3x copy to the comparator, three devices of the diode's size as drawn.
* One 12 um device falls in another model bin and gives about 2x.
xm4a cmp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b cmp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c cmp d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 iwin d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* excitatory feedback, one 5 nA unit of the bias master
* It enters the diffusion node above the output cascode, so that the lateral
* network spreads it as it spreads the input. The source is steered, never
* stopped. Left floating, its drain would charge to vdd and kick the winner's
* input as the switch closes, which starts a relaxation oscillation with the
* hysteresis loop.
xm6 f v_fb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7 dif fb_n f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 vss fb f vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p fb fb_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xi1n fb fb_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wta_cell
