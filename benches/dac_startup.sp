jerwin dac startup: the dac line from power-up, every dac at full scale into a held v_i
.include spice/bias_gen.spice
.include spice/trim_dac.spice

vsup vdd 0 pwl(0 0 10u {vdd})

* bias currents as in the fixture
ibias ibias 0 20n
rl_ibias ibias 0 1g
cl_ibias ibias 0 200f
iref vdd iref 21.4n
rl_iref iref 0 1g
cl_iref iref 0 200f

xbias vdd 0 ibias iref v_pcas v_ncas v_tail v_thr v_dac 0 0 v_h bias_gen

* every dac at code 15, its v_i held at a winner's level
xdac0 vdd 0 v_i0 v_dac vdd vdd vdd vdd trim_dac
vvi0 v_i0 0 0.45
xdac1 vdd 0 v_i1 v_dac vdd vdd vdd vdd trim_dac
vvi1 v_i1 0 0.45
xdac2 vdd 0 v_i2 v_dac vdd vdd vdd vdd trim_dac
vvi2 v_i2 0 0.45
xdac3 vdd 0 v_i3 v_dac vdd vdd vdd vdd trim_dac
vvi3 v_i3 0 0.45
xdac4 vdd 0 v_i4 v_dac vdd vdd vdd vdd trim_dac
vvi4 v_i4 0 0.45
xdac5 vdd 0 v_i5 v_dac vdd vdd vdd vdd trim_dac
vvi5 v_i5 0 0.45
xdac6 vdd 0 v_i6 v_dac vdd vdd vdd vdd trim_dac
vvi6 v_i6 0 0.45
xdac7 vdd 0 v_i7 v_dac vdd vdd vdd vdd trim_dac
vvi7 v_i7 0 0.45

.control
set num_threads=1
save v(vdd) i(vvi0) i(vvi7)
tran 2u 20m
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata dac_startup.txt v(vdd) i(vvi0) i(vvi7)
.endc
.end
