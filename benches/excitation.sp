jerwin excitation: spreading of a lone input and region selection, operating points at each strength
.include spice/jerwin.spice
.include benches/fixture.spice
.include benches/codes.spice
.include benches/spreading.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0
.csparam high={vdd}

vsup vdd_s 0 {vdd}

vhyst d_hyst_en 0 0
vcal d_cal 0 0
vrst d_wta_rst 0 0
vthr d_thr_low 0 0
vex0 d_ex_sel0 0 0
vex1 d_ex_sel1 0 0

iin0 in0 0 0
iin1 in1 0 0
iin2 in2 0 0
iin3 in3 0 0
iin4 in4 0 0
iin5 in5 0 0
iin6 in6 0 0
iin7 in7 0 0

.control
set num_threads=1
* KLU in place of the default sparse solver: the same figures in less time
option klu

let setting = 1
let bit0 = 0
let bit1 = 0
let bit = 0
compose levels values 22n 10n 10n 10n 20n 20n 10n 10n
+ 10n 10n 20n 20n 10n 10n 10n 22n
+ 10n 10n 10n 22n 10n 10n 20n 20n
+ 20n 20n 10n 10n 22n 10n 10n 10n
let placement = 0
let cell = 0
let level = 0

* lone input at cell 3 of the held core, each strength
while setting <= 3
  let bit0 = setting - 2 * floor(setting / 2)
  let bit1 = floor(setting / 2)
  alter vex0 dc = $&bit0 * $&high
  alter vex1 dc = $&bit1 * $&high
  op
  print i(vs_hold0) i(vs_hold1) i(vs_hold2) i(vs_hold3) i(vs_hold4) i(vs_hold5) i(vs_hold6) i(vs_hold7) > spread_{$&setting}.txt
  let setting = setting + 1
end

* region cases at 00 and at 11
let placement = 0
while placement < 4
  let cell = 0
  while cell < 8
    let level = levels[8 * placement + cell]
    alter iin{$&cell} dc = $&level
    let cell = cell + 1
  end
  let setting = 0
  while setting <= 3
    let bit = setting / 3
    alter vex0 dc = $&bit * $&high
    alter vex1 dc = $&bit * $&high
    op
    print v(flag0) v(flag1) v(flag2) v(flag3) v(flag4) v(flag5) v(flag6) v(flag7) > region_{$&placement}_{$&setting}.txt
    let setting = setting + 3
  end
  let placement = placement + 1
end
.endc
.end
