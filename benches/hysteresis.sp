jerwin hysteresis: a holder at 20 nA against a slowly ramped challenger, both orders
.include spice/jerwin.spice
.include benches/fixture.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0

vsup vdd_s 0 {vdd}

* Hysteresis is turned on at 20 us, once cell 2 has won. With it on at the
* operating point, cell 5 at 16 nA plus its feedback could hold as well.
vhyst d_hyst_en 0 pwl(0 0 20u 0 20.001u {vdd})
vcal d_cal 0 0
vrst d_wta_rst 0 0
vthr d_thr_low 0 0

* cell 2 holds against cell 5 ramped from 16 to 32 nA over 500 us, then
* cell 5 holds at 20 nA and cell 2 ramps
iin2 in2 0 pwl(0 20n 560u 20n 561u 16n 600u 16n 1100u 32n 1110u 32n)
iin5 in5 0 pwl(0 16n 40u 16n 540u 32n 560u 32n 561u 20n)

* the other six well below, so only the pair competes
iin0 in0 0 10n
iin1 in1 0 10n
iin3 in3 0 10n
iin4 in4 0 10n
iin6 in6 0 10n
iin7 in7 0 10n

.control
set num_threads=1
save v(flag2) v(flag5) @iin2[current] @iin5[current]
tran 100n 1110u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata hysteresis.txt v(flag2) v(flag5) @iin2[current] @iin5[current]
.endc
.end
