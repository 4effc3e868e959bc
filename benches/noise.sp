jerwin noise: output noise at the winner's comparator input, referred to its pin
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/codes.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0

vsup vdd_s 0 {vdd}

vhyst d_hyst_en 0 0
vcal d_cal 0 0
vrst d_wta_rst 0 0
vthr d_thr_low 0 0
vex0 d_ex_sel0 0 0
vex1 d_ex_sel1 0 0

* winner and its seven contenders 2% below
iin3 in3 0 dc 20n ac 1
iin0 in0 0 19.6n
iin1 in1 0 19.6n
iin2 in2 0 19.6n
iin4 in4 0 19.6n
iin5 in5 0 19.6n
iin6 in6 0 19.6n
iin7 in7 0 19.6n

* The whole band is integrated and referred with the gain at 10 Hz, because
* the share and comparator lags pass only tens of kHz to the decision, and
* noise referred point by point would rise with frequency past them. KLU is
* left off, since it breaks .noise.
.control
set num_threads=1
ac lin 1 10 10
let gain_low = mag(v(xdut.cmp3))
print gain_low
noise v(xdut.cmp3) iin3 dec 10 10 1g 1
setplot noise2
print all > noise_totals.txt
print onoise_total
.endc
.end
