jerwin hysteresis: a holder against a slowly ramped challenger, both orders
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/codes.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0

* holder level and ibias, 20 nA unless a characterisation run sets them
.param holder_na=20 ibias_na=20
.param holder={holder_na * 1n}
.csparam bias={ibias_na * 1n}

vsup vdd_s 0 {vdd}

* Hysteresis is turned on at 20 us, once cell 2 has won. With it on at the
* operating point, cell 5 at 0.8 of the holder plus its feedback could hold
* as well.
vhyst d_hyst_en 0 pwl(0 0 20u 0 20.001u {vdd})
vcal d_cal 0 0
vrst d_wta_rst 0 0
vthr d_thr_low 0 0
vex0 d_ex_sel0 0 0
vex1 d_ex_sel1 0 0

* cell 2 holds against cell 5 ramped from 0.8 to 1.8 of the holder, then
* cell 5 holds at the holder level and cell 2 ramps. From 1.15 to 1.45 the
* ramp slows to 0.068% of the holder a microsecond, so that the selection
* delay adds about half a percent to the yield.
iin2 in2 0 pwl(0 {holder} 560u {holder} 561u {0.8 * holder} 600u {0.8 * holder} 640u {1.15 * holder} 1080u {1.45 * holder} 1100u {1.8 * holder} 1110u {1.8 * holder})
iin5 in5 0 pwl(0 {0.8 * holder} 40u {0.8 * holder} 80u {1.15 * holder} 520u {1.45 * holder} 540u {1.8 * holder} 560u {1.8 * holder} 561u {holder})

* the other six at half the holder, so only the pair competes
iin0 in0 0 {0.5 * holder}
iin1 in1 0 {0.5 * holder}
iin3 in3 0 {0.5 * holder}
iin4 in4 0 {0.5 * holder}
iin6 in6 0 {0.5 * holder}
iin7 in7 0 {0.5 * holder}

.control
set num_threads=1
* KLU in place of the default sparse solver: the same figures in less time
option klu
alter ibias dc = $&bias
save v(flag2) v(flag5) @iin2[current] @iin5[current]
tran 500n 1110u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata hysteresis.txt v(flag2) v(flag5) @iin2[current] @iin5[current]
.endc
.end
