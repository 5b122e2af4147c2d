.subckt strumdac_strumdac vdd vss vrefh vrefl vcm out clk rst_n load fast code0 code1 code2 code3 code4 code5
xctrl clk rst_n load fast code0 code1 code2 code3 code4 code5 s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 mode mode_b vdd vss strumdac_ctrl
xcore vrefh vrefl vcm out s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 mode mode_b vdd vss vss vss vss vss vss vss vdd vdd vdd vdd vdd vdd vdd vss strumdac_core

* wire load estimate, select lines across the tree
cw_s0 s0 vss 10f
cw_s1 s1 vss 10f
cw_s2 s2 vss 10f
cw_s3 s3 vss 10f
cw_s4 s4 vss 10f
cw_s5 s5 vss 10f
cw_s_b0 s_b0 vss 10f
cw_s_b1 s_b1 vss 10f
cw_s_b2 s_b2 vss 10f
cw_s_b3 s_b3 vss 10f
cw_s_b4 s_b4 vss 10f
cw_s_b5 s_b5 vss 10f
cw_mode mode vss 10f
cw_mode_b mode_b vss 10f
.ends strumdac_strumdac
