* jerwin, eight-input hysteretic winner-take-all network with per-cell trim

.include bias_gen.spice
.include wta_core.spice
.include trim_dac.spice
.include winner_comp.spice

.subckt jerwin vdd vss in0 in1 in2 in3 in4 in5 in6 in7 ibias iref iwin flag0
+ flag1 flag2 flag3 flag4 flag5 flag6 flag7 cal wta_rst thr_low hyst_en
+ code0_0 code0_1 code0_2 code0_3 code1_0 code1_1 code1_2 code1_3 code2_0
+ code2_1 code2_2 code2_3 code3_0 code3_1 code3_2 code3_3 code4_0 code4_1
+ code4_2 code4_3 code5_0 code5_1 code5_2 code5_3 code6_0 code6_1 code6_2
+ code6_3 code7_0 code7_1 code7_2 code7_3 ex_sel0 ex_sel1

xbias vdd vss ibias iref v_pcas v_ncas v_tail v_thr v_dac ex_sel0 ex_sel1 v_h
+ bias_gen

xcore vdd vss in0 in1 in2 in3 in4 in5 in6 in7 v_i0 v_i1 v_i2 v_i3 v_i4 v_i5
+ v_i6 v_i7 cmp0 cmp1 cmp2 cmp3 cmp4 cmp5 cmp6 cmp7 fb_n0 fb_n1 fb_n2 fb_n3
+ fb_n4 fb_n5 fb_n6 fb_n7 iwin ibias v_pcas v_ncas v_tail iref cal wta_rst v_h
+ wta_core

* trim dacs, beside their cells
xdac0 vdd vss v_i0 v_dac code0_0 code0_1 code0_2 code0_3 trim_dac
xdac1 vdd vss v_i1 v_dac code1_0 code1_1 code1_2 code1_3 trim_dac
xdac2 vdd vss v_i2 v_dac code2_0 code2_1 code2_2 code2_3 trim_dac
xdac3 vdd vss v_i3 v_dac code3_0 code3_1 code3_2 code3_3 trim_dac
xdac4 vdd vss v_i4 v_dac code4_0 code4_1 code4_2 code4_3 trim_dac
xdac5 vdd vss v_i5 v_dac code5_0 code5_1 code5_2 code5_3 trim_dac
xdac6 vdd vss v_i6 v_dac code6_0 code6_1 code6_2 code6_3 trim_dac
xdac7 vdd vss v_i7 v_dac code7_0 code7_1 code7_2 code7_3 trim_dac

* comparators
xcomp0 vdd vss cmp0 v_thr thr_low hyst_en flag0 fb_n0 winner_comp
xcomp1 vdd vss cmp1 v_thr thr_low hyst_en flag1 fb_n1 winner_comp
xcomp2 vdd vss cmp2 v_thr thr_low hyst_en flag2 fb_n2 winner_comp
xcomp3 vdd vss cmp3 v_thr thr_low hyst_en flag3 fb_n3 winner_comp
xcomp4 vdd vss cmp4 v_thr thr_low hyst_en flag4 fb_n4 winner_comp
xcomp5 vdd vss cmp5 v_thr thr_low hyst_en flag5 fb_n5 winner_comp
xcomp6 vdd vss cmp6 v_thr thr_low hyst_en flag6 fb_n6 winner_comp
xcomp7 vdd vss cmp7 v_thr thr_low hyst_en flag7 fb_n7 winner_comp

.ends jerwin
