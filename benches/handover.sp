jerwin handover: a calibration raise hands the lead to a neighbour 0.25 lsb below
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/codes.spice

* Cell 2 leads cell 3 by 0.25 lsb and is raised by one lsb at the second
* rising clock edge, so cell 3 then leads by 0.75 lsb. The other six sit one
* lsb below cell 2, as after their own raises. cal stays low and the sensors
* stand in for the reference copies, because equal copies of iref cannot
* give a quarter lsb. The lsb is the one measured at the pin at typical.
.param lsb=0.41n
.param code0=1 code1=1 code2=0 code3=0 code4=1 code5=1 code6=1 code7=1
.csparam high={vdd}

vsup vdd_s 0 {vdd}

* reset while the 5 kHz clock is low, decide while it is high
vrst d_wta_rst 0 pwl(0 {vdd} 100u {vdd} 100.001u 0 200u 0 200.001u {vdd} 300u {vdd} 300.001u 0)
vhyst d_hyst_en 0 0
vcal d_cal 0 0
vthr d_thr_low 0 0
vex0 d_ex_sel0 0 0
vex1 d_ex_sel1 0 0

iin3 in3 0 {20n - 0.25 * lsb}
iin0 in0 0 20n
iin1 in1 0 20n
iin2 in2 0 20n
iin4 in4 0 20n
iin5 in5 0 20n
iin6 in6 0 20n
iin7 in7 0 20n

.control
set num_threads=1
* KLU in place of the default sparse solver: the same figures in less time
option klu
alter @vcode2_0[pwl] = [ 0 0 300u 0 300.001u $&high ]
save v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
tran 200n 400u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata handover.txt v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7)
.endc
.end
