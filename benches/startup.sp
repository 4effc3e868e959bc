jerwin startup: supply ramped with the inputs present, cell 4 leading by 20%
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/codes.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0

vsup vdd_s 0 pwl(0 0 10u {vdd})

vhyst d_hyst_en 0 0
vcal d_cal 0 0
vrst d_wta_rst 0 0
vthr d_thr_low 0 0
vex0 d_ex_sel0 0 0
vex1 d_ex_sel1 0 0

iin0 in0 0 20n
iin1 in1 0 20n
iin2 in2 0 20n
iin3 in3 0 20n
iin4 in4 0 24n
iin5 in5 0 20n
iin6 in6 0 20n
iin7 in7 0 20n

.control
set num_threads=1
* KLU in place of the default sparse solver: the same figures in less time
option klu
save v(vdd) v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
tran 50n 150u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.txt v(vdd) v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
.endc
.end
