* jerwin code drives from the params code0 to code7

.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}

vcode0_0 d_code0_0 0 {vdd * bit(code0, 0)}
vcode0_1 d_code0_1 0 {vdd * bit(code0, 1)}
vcode0_2 d_code0_2 0 {vdd * bit(code0, 2)}
vcode0_3 d_code0_3 0 {vdd * bit(code0, 3)}
vcode1_0 d_code1_0 0 {vdd * bit(code1, 0)}
vcode1_1 d_code1_1 0 {vdd * bit(code1, 1)}
vcode1_2 d_code1_2 0 {vdd * bit(code1, 2)}
vcode1_3 d_code1_3 0 {vdd * bit(code1, 3)}
vcode2_0 d_code2_0 0 {vdd * bit(code2, 0)}
vcode2_1 d_code2_1 0 {vdd * bit(code2, 1)}
vcode2_2 d_code2_2 0 {vdd * bit(code2, 2)}
vcode2_3 d_code2_3 0 {vdd * bit(code2, 3)}
vcode3_0 d_code3_0 0 {vdd * bit(code3, 0)}
vcode3_1 d_code3_1 0 {vdd * bit(code3, 1)}
vcode3_2 d_code3_2 0 {vdd * bit(code3, 2)}
vcode3_3 d_code3_3 0 {vdd * bit(code3, 3)}
vcode4_0 d_code4_0 0 {vdd * bit(code4, 0)}
vcode4_1 d_code4_1 0 {vdd * bit(code4, 1)}
vcode4_2 d_code4_2 0 {vdd * bit(code4, 2)}
vcode4_3 d_code4_3 0 {vdd * bit(code4, 3)}
vcode5_0 d_code5_0 0 {vdd * bit(code5, 0)}
vcode5_1 d_code5_1 0 {vdd * bit(code5, 1)}
vcode5_2 d_code5_2 0 {vdd * bit(code5, 2)}
vcode5_3 d_code5_3 0 {vdd * bit(code5, 3)}
vcode6_0 d_code6_0 0 {vdd * bit(code6, 0)}
vcode6_1 d_code6_1 0 {vdd * bit(code6, 1)}
vcode6_2 d_code6_2 0 {vdd * bit(code6, 2)}
vcode6_3 d_code6_3 0 {vdd * bit(code6, 3)}
vcode7_0 d_code7_0 0 {vdd * bit(code7, 0)}
vcode7_1 d_code7_1 0 {vdd * bit(code7, 1)}
vcode7_2 d_code7_2 0 {vdd * bit(code7, 2)}
vcode7_3 d_code7_3 0 {vdd * bit(code7, 3)}
