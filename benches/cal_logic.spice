* jerwin_cal in Icarus through d_cosim, driving the fixture's control and code nets
* The deck compiles jerwin_cal.vvp into its run folder, from
* benches/timescale.sv and rtl/jerwin_cal.sv, and drives clk, rst_n, hyst_req,
* ex_req1 and ex_req0. It reads back done, range_err and stall_err as voltages.
* Digital nets end in _l, and vectors run from the most significant bit.

.model cal_logic d_cosim simulation="ivlng" sim_args=["jerwin_cal.vvp"]
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

ain [clk rst_n flag7 flag6 flag5 flag4 flag3 flag2 flag1 flag0 hyst_req ex_req1 ex_req0]
+ [clk_l rst_n_l flag7_l flag6_l flag5_l flag4_l flag3_l flag2_l flag1_l flag0_l hyst_req_l
+ ex_req1_l ex_req0_l] to_logic

acal [clk_l rst_n_l flag7_l flag6_l flag5_l flag4_l flag3_l flag2_l flag1_l flag0_l hyst_req_l
+ ex_req1_l ex_req0_l]
+ [code7_3_l code7_2_l code7_1_l code7_0_l code6_3_l code6_2_l code6_1_l code6_0_l
+ code5_3_l code5_2_l code5_1_l code5_0_l code4_3_l code4_2_l code4_1_l code4_0_l
+ code3_3_l code3_2_l code3_1_l code3_0_l code2_3_l code2_2_l code2_1_l code2_0_l
+ code1_3_l code1_2_l code1_1_l code1_0_l code0_3_l code0_2_l code0_1_l code0_0_l
+ cal_l wta_rst_l thr_low_l hyst_en_l ex_sel1_l ex_sel0_l done_l range_err_l stall_err_l] cal_logic

aout [cal_l wta_rst_l thr_low_l hyst_en_l ex_sel1_l ex_sel0_l done_l range_err_l stall_err_l
+ code0_0_l code0_1_l code0_2_l code0_3_l code1_0_l code1_1_l code1_2_l code1_3_l
+ code2_0_l code2_1_l code2_2_l code2_3_l code3_0_l code3_1_l code3_2_l code3_3_l
+ code4_0_l code4_1_l code4_2_l code4_3_l code5_0_l code5_1_l code5_2_l code5_3_l
+ code6_0_l code6_1_l code6_2_l code6_3_l code7_0_l code7_1_l code7_2_l code7_3_l]
+ [d_cal d_wta_rst d_thr_low d_hyst_en d_ex_sel1 d_ex_sel0 done range_err stall_err
+ d_code0_0 d_code0_1 d_code0_2 d_code0_3 d_code1_0 d_code1_1 d_code1_2 d_code1_3
+ d_code2_0 d_code2_1 d_code2_2 d_code2_3 d_code3_0 d_code3_1 d_code3_2 d_code3_3
+ d_code4_0 d_code4_1 d_code4_2 d_code4_3 d_code5_0 d_code5_1 d_code5_2 d_code5_3
+ d_code6_0 d_code6_1 d_code6_2 d_code6_3 d_code7_0 d_code7_1 d_code7_2 d_code7_3] to_pins
