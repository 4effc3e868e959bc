* jerwin input mirror, one per cell

.subckt input_mirror vdd vss pin v_i v_pcas v_ncas v_ref cal cal_n dif g

* matched pair
* 72 um2 each keeps the pair near 1% of current sigma in weak inversion.
xp1 s1 g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xp2 dif g vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* wide-swing cascodes
* The output cascode's source is the diffusion node of the lateral network,
* and the output cascode is that network's vertical element.
xp3 g v_pcas s1 vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 v_i v_pcas dif vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; short, small drain on v_i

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
* Forty 1 um by 20 um devices in series act as one strong-inversion device
* of w/l 1/800. The long stack raises the overdrive as well as the area, so
* the sinks of eight cells spread by under 0.4% peak to peak.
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
xr12 n_r11 v_ref n_r12 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr13 n_r12 v_ref n_r13 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr14 n_r13 v_ref n_r14 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr15 n_r14 v_ref n_r15 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr16 n_r15 v_ref n_r16 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr17 n_r16 v_ref n_r17 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr18 n_r17 v_ref n_r18 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr19 n_r18 v_ref n_r19 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr20 n_r19 v_ref n_r20 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr21 n_r20 v_ref n_r21 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr22 n_r21 v_ref n_r22 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr23 n_r22 v_ref n_r23 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr24 n_r23 v_ref n_r24 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr25 n_r24 v_ref n_r25 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr26 n_r25 v_ref n_r26 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr27 n_r26 v_ref n_r27 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr28 n_r27 v_ref n_r28 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr29 n_r28 v_ref n_r29 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr30 n_r29 v_ref n_r30 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr31 n_r30 v_ref n_r31 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr32 n_r31 v_ref n_r32 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr33 n_r32 v_ref n_r33 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr34 n_r33 v_ref n_r34 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr35 n_r34 v_ref n_r35 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr36 n_r35 v_ref n_r36 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr37 n_r36 v_ref n_r37 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr38 n_r37 v_ref n_r38 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr39 n_r38 v_ref n_r39 vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr40 n_r39 v_ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dummy diode, carries the sensor current during calibration
xp5 park park vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends input_mirror
