jerwin neighbour: with lateral excitation at 11, a holder against a neighbour, then against two distant cells
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/codes.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0
.param holder=20n

vsup vdd_s 0 {vdd}

* hysteresis from 20 us, once cell 3 has won
vhyst d_hyst_en 0 pwl(0 0 20u 0 20.001u {vdd})
vcal d_cal 0 0
vrst d_wta_rst 0 0
vthr d_thr_low 0 0
vex0 d_ex_sel0 0 {vdd}
vex1 d_ex_sel1 0 {vdd}

* Cell 3 holds against its neighbour, cell 4, ramped from 0.8 to 1.8 of the
* holder, then against the end cell 7 and then against cell 6 in the same
* way. Each challenger drops back to half the holder after its ramp, so cell
* 3 takes the flag again. The ramps slow to 0.068% of the holder a
* microsecond from 1.15 to 1.45.
iin3 in3 0 {holder}
iin4 in4 0 pwl(0 {0.8 * holder} 40u {0.8 * holder} 80u {1.15 * holder} 520u {1.45 * holder} 540u {1.8 * holder} 560u {1.8 * holder} 561u {0.5 * holder})
iin7 in7 0 pwl(0 {0.5 * holder} 600u {0.5 * holder} 601u {0.8 * holder} 640u {0.8 * holder} 680u {1.15 * holder} 1120u {1.45 * holder} 1140u {1.8 * holder} 1160u {1.8 * holder} 1161u {0.5 * holder})
iin6 in6 0 pwl(0 {0.5 * holder} 1200u {0.5 * holder} 1201u {0.8 * holder} 1240u {0.8 * holder} 1280u {1.15 * holder} 1720u {1.45 * holder} 1740u {1.8 * holder} 1750u {1.8 * holder})

* the other four at half the holder
iin0 in0 0 {0.5 * holder}
iin1 in1 0 {0.5 * holder}
iin2 in2 0 {0.5 * holder}
iin5 in5 0 {0.5 * holder}

.control
set num_threads=1
* KLU in place of the default sparse solver: the same figures in less time
option klu
save v(flag3) @iin3[current] @iin4[current] @iin6[current] @iin7[current]
tran 500n 1750u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata neighbour.txt v(flag3) @iin3[current] @iin4[current] @iin6[current] @iin7[current]
.endc
.end
