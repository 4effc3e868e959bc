jerwin ripple: square supply ripple with the challengers 2% below the winner
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/codes.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0

* from the operating point: reference from 1 us to 5 us, then ripple for
* 20 periods or 20 us
.param ripple_start=5u
.param ripple_time={max(20u, 20 / ripple_hz)}
.csparam tstop={ripple_start + ripple_time + 1u}
.csparam tmax={1 / (10 * ripple_hz)}

* supply: vdd, then a square wave about vdd whose mean stays vdd, so that
* the start of the ripple is no step of the mean supply
vsup vdd_s n_ripple {vdd}
vripple_start n_ripple n_ripple_b pulse(0 {ripple_vpp / 2} {ripple_start} 1n 1n 1 2)
vripple n_ripple_b 0 pulse(0 {-ripple_vpp} {ripple_start + 0.5 / ripple_hz} 1n 1n {0.5 / ripple_hz - 1n} {1 / ripple_hz})

vhyst d_hyst_en 0 0
vcal d_cal 0 0
vrst d_wta_rst 0 0
vthr d_thr_low 0 0
vex0 d_ex_sel0 0 0
vex1 d_ex_sel1 0 0

iin3 in3 0 20n
iin0 in0 0 19.6n
iin1 in1 0 19.6n
iin2 in2 0 19.6n
iin4 in4 0 19.6n
iin5 in5 0 19.6n
iin6 in6 0 19.6n
iin7 in7 0 19.6n

* winner's current, read from a replica of cell 3's output diode
* The drawn core renumbers its devices, so the replica's gate and drain take
* the voltage of the winner's diode net through one sensing source, and its
* current flows in vreplica.
esense replica_g 0 xdut.xcore.xcell3_d2 0 1
vreplica replica_g replica_d 0
xreplica replica_d replica_g vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
* KLU in place of the default sparse solver: the same figures in a third
* less time (91 s against 132 s at 10 MHz)
option klu
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
save i(vreplica)
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata ripple.txt v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7) i(vreplica)
.endc
.end
