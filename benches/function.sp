jerwin function: the strongest input through every cell, then calibration with live sensors
.include spice/jerwin.spice
.include benches/fixture.spice

* codes 2 everywhere but cell 5, which then wins the calibration decision by 4%
.param code0=2 code1=2 code2=2 code3=2 code4=2 code5=0 code6=2 code7=2

vsup vdd_s 0 {vdd}

* hysteresis off, then on from 300 us, then calibration at 680 us
vhyst d_hyst_en 0 pwl(0 0 300u 0 300.001u {vdd} 680u {vdd} 680.001u 0)
vcal d_cal 0 pwl(0 0 680u 0 680.001u {vdd} 780u {vdd} 780.001u 0)
vrst d_wta_rst 0 pwl(0 0 680u 0 680.001u {vdd} 700u {vdd} 700.001u 0)
vthr d_thr_low 0 0

* 24 nA against 20 nA, one cell a window, then 30 nA against 20 nA with
* hysteresis, a 23 nA challenger that must not take over, and 30 nA on
* in3 against 10 nA elsewhere while the mirrors take the reference
iin0 in0 0 pwl(0u 24n 40u 24n 41u 20n 320u 20n 321u 30n 360u 30n 361u 20n 640u 20n 641u 23n 680u 23n 681u 10n)
iin1 in1 0 pwl(0u 20n 40u 20n 41u 24n 80u 24n 81u 20n 360u 20n 361u 30n 400u 30n 401u 20n 680u 20n 681u 10n)
iin2 in2 0 pwl(0u 20n 80u 20n 81u 24n 120u 24n 121u 20n 400u 20n 401u 30n 440u 30n 441u 20n 680u 20n 681u 10n)
iin3 in3 0 pwl(0u 20n 120u 20n 121u 24n 160u 24n 161u 20n 440u 20n 441u 30n 480u 30n 481u 20n 680u 20n 681u 30n)
iin4 in4 0 pwl(0u 20n 160u 20n 161u 24n 200u 24n 201u 20n 480u 20n 481u 30n 520u 30n 521u 20n 680u 20n 681u 10n)
iin5 in5 0 pwl(0u 20n 200u 20n 201u 24n 240u 24n 241u 20n 520u 20n 521u 30n 560u 30n 561u 20n 680u 20n 681u 10n)
iin6 in6 0 pwl(0u 20n 240u 20n 241u 24n 280u 24n 281u 20n 560u 20n 561u 30n 600u 30n 601u 20n 680u 20n 681u 10n)
iin7 in7 0 pwl(0u 20n 280u 20n 281u 24n 320u 24n 321u 20n 600u 20n 601u 30n 640u 30n 641u 20n 680u 20n 681u 10n)

.control
set num_threads=1
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
tran 100n 870u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata function.txt v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
.endc
.end
