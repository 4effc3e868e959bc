* jerwin input mirror, one per cell

.subckt input_mirror vdd vss pin v_i v_pcas v_ncas v_ref cal cal_n

* matched pair
* 72 um2 each keeps the pair near 1% of current sigma in weak inversion.
xp1 s1 g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2 s2 g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wide-swing cascodes
xp3 g v_pcas s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 v_i v_pcas s2 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short, small drain on v_i

* input cascode
* The pin capacitance sits below this common gate, not on the mirror gate,
* so the mirror gate follows vdd through its own gate capacitance. On the
* gate, 200 fF of pin to ground let a 50 mV supply step move the mirror
* current by 29%.
xn1 x v_ncas pin vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* changeover
xs1 x cal_n g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 sink cal g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3 x cal park vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference sink, twin of the bias_gen diode
xr1 sink v_ref n_r1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr2 n_r1 v_ref n_r2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 n_r2 v_ref n_r3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr4 n_r3 v_ref n_r4 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr5 n_r4 v_ref n_r5 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr6 n_r5 v_ref n_r6 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr7 n_r6 v_ref n_r7 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr8 n_r7 v_ref n_r8 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr9 n_r8 v_ref n_r9 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr10 n_r9 v_ref n_r10 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr11 n_r10 v_ref n_r11 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr12 n_r11 v_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy diode, carries the sensor current during calibration
xp5 park park vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends input_mirror
