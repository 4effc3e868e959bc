jerwin selection: 20 and 30 nA swapped between cells 1 and 6 with hysteresis on
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/codes.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0

vsup vdd_s 0 {vdd}

vhyst d_hyst_en 0 {vdd}
vcal d_cal 0 0
vrst d_wta_rst 0 0
vthr d_thr_low 0 0
vex0 d_ex_sel0 0 0
vex1 d_ex_sel1 0 0

* 30 nA moves to cell 6 at 50 us and back at 110 us
iin1 in1 0 pwl(0 30n 50u 30n 51u 20n 110u 20n 111u 30n)
iin6 in6 0 pwl(0 20n 50u 20n 51u 30n 110u 30n 111u 20n)

* the other six well below, so only the pair competes
iin0 in0 0 10n
iin2 in2 0 10n
iin3 in3 0 10n
iin4 in4 0 10n
iin5 in5 0 10n
iin7 in7 0 10n

.control
set num_threads=1
* KLU in place of the default sparse solver: the same figures in less time
option klu
save v(flag1) v(flag6)
tran 100n 171u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata selection.txt v(flag1) v(flag6)
.endc
.end
