* controls at rest: code 0, no injection, test mode off, out of reset
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
vinject inject_source 0 0
rinject inject_source inject 1k
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 1k
vrst_n rst_n_source 0 {vdd}
rrst_n rst_n_source rst_n 1k
