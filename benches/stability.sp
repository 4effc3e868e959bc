jerwin stability: ac from the winning input to v_c, the seven others at others_pct of the winner or at others_na
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/codes.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0
.param input_na=20 others_pct=98 others_na=-1 ex_sel=0
.param winner={input_na * 1n}
.param share={others_pct / 100 * input_na * 1n}
.param other={others_na < 0 ? share : others_na * 1n}

vsup vdd_s 0 {vdd}

vhyst d_hyst_en 0 0
vcal d_cal 0 0
vrst d_wta_rst 0 0
vthr d_thr_low 0 0
vex0 d_ex_sel0 0 {vdd * bit(ex_sel, 0)}
vex1 d_ex_sel1 0 {vdd * bit(ex_sel, 1)}

* ac drive, then a 2% step at 5 us for the step response
iin3 in3 0 dc {winner} ac 1n pwl(0 {winner} 5u {winner} 5.1u {1.02 * winner})
iin0 in0 0 {other}
iin1 in1 0 {other}
iin2 in2 0 {other}
iin4 in4 0 {other}
iin5 in5 0 {other}
iin6 in6 0 {other}
iin7 in7 0 {other}

.control
set num_threads=1
* KLU in place of the default sparse solver: the same figures in less time
option klu
save v(xdut.xcore.v_c)
ac dec 40 1k 100meg
let gain = mag(v(xdut.xcore.v_c))
meas ac gain_low find gain at=1k
meas ac gain_peak max gain
let peaking_db = 20 * log10(gain_peak / gain_low)
print peaking_db
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata stability_ac.txt gain
* 50 ns steps, 20 or more a period of the loop's resonance near 1 MHz
tran 50n 30u
wrdata stability_step.txt v(xdut.xcore.v_c)
.endc
.end
