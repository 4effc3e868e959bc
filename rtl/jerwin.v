(* blackbox *)
module jerwin (
    // supplies
    inout  vdd,
    inout  vss,

    // currents
    inout  in0, in1, in2, in3, in4, in5, in6, in7,
    inout  ibias,
    inout  iref,
    output iwin,

    // winner flags
    output flag0, flag1, flag2, flag3, flag4, flag5, flag6, flag7,

    // network control
    input  cal,
    input  wta_rst,
    input  thr_low,
    input  hyst_en,

    // trim codes, four bits a cell
    input  code0_0, code0_1, code0_2, code0_3,
    input  code1_0, code1_1, code1_2, code1_3,
    input  code2_0, code2_1, code2_2, code2_3,
    input  code3_0, code3_1, code3_2, code3_3,
    input  code4_0, code4_1, code4_2, code4_3,
    input  code5_0, code5_1, code5_2, code5_3,
    input  code6_0, code6_1, code6_2, code6_3,
    input  code7_0, code7_1, code7_2, code7_3,

    // lateral excitation
    input  ex_sel0,
    input  ex_sel1
);
endmodule
