jerwin bias: the bias generator alone under square supply ripple, each line loaded by a unit of its next stage
.include spice/bias_gen.spice

* operating point, 3 us of settling with the reference taken over the last
* 2 us, then 20 us of ripple
.param ripple_start=3u
.csparam tstop={ripple_start + 20u + 0.1u}
.csparam tmax={1 / (25 * ripple_hz)}

* Gear integration, because the trapezoidal rule rings on the load currents
* for the whole half period after each edge.
.option method=gear

* supply: a square wave about vdd whose mean stays vdd, so that the start of
* the ripple is no step of the mean supply
vsup vdd_s n_ripple {vdd}
vripple_start n_ripple n_ripple_b pulse(0 {ripple_vpp / 2} {ripple_start} 1n 1n 1 2)
vripple n_ripple_b 0 pulse(0 {-ripple_vpp} {ripple_start + 0.5 / ripple_hz} 1n 1n {0.5 / ripple_hz - 1n} {1 / ripple_hz})
rsup vdd_s vdd 1

xdut vdd 0 v_fb v_ref v_pcas v_ncas v_tail v_thr v_dac 0 0 v_h bias_gen

* bias currents behind the sensor model, 1 Gohm and 200 fF at each pin
ibias v_fb 0 20n
rl_ibias v_fb 0 1g
cl_ibias v_fb 0 200f
iref vdd v_ref 21.4n
rl_iref v_ref 0 1g
cl_iref v_ref 0 200f

* One unit of each next stage, its drain held by a source that reads its
* current. The gate loads of the whole circuit are left out, because each is
* a capacitance from its line to the rail that the line is referred to and
* would only filter the ripple.
xload_fb d_fb v_fb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload_fb d_fb 0 1.0
xload_tail d_tail v_tail 0 0 sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vload_tail d_tail 0 0.5
xload_thr d_thr v_thr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vload_thr d_thr 0 0.9
xload_dac d_dac v_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
vload_dac d_dac 0 1.0

.control
set num_threads=1
save i(vload_fb) i(vload_tail) i(vload_thr) i(vload_dac)
tran $&tmax $&tstop 0 $&tmax
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata bias.txt i(vload_fb) i(vload_tail) i(vload_thr) i(vload_dac)
.endc
.end
