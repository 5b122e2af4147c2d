.subckt strumdac_strumdac vdd vss vrefh vrefl vcm out clk rst_n load fast code0 code1 code2 code3 code4 code5 en trim0 trim1 trim2 trim3 trim4 trim5
xctrl clk rst_n load fast code0 code1 code2 code3 code4 code5 en trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 mode mode_b on on_b tr0 tr1 tr2 tr3 tr4 tr5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 trf0 trf1 trf2 trf3 trf4 trf5 trf_b0 trf_b1 trf_b2 trf_b3 trf_b4 trf_b5 root_p root_p_b vdd vss strumdac_ctrl
xcore vrefh vrefl vcm out s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 mode mode_b on on_b tr0 tr1 tr2 tr3 tr4 tr5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 trf0 trf1 trf2 trf3 trf4 trf5 trf_b0 trf_b1 trf_b2 trf_b3 trf_b4 trf_b5 root_p root_p_b vdd vss strumdac_core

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
cw_root_p root_p vss 10f
cw_root_p_b root_p_b vss 10f
cw_mode mode vss 10f
cw_mode_b mode_b vss 10f

* power-down lines across the whole core, short trim lines
cw_on on vss 30f
cw_on_b on_b vss 30f
cw_tr0 tr0 vss 3f
cw_tr1 tr1 vss 3f
cw_tr2 tr2 vss 3f
cw_tr3 tr3 vss 3f
cw_tr4 tr4 vss 3f
cw_tr5 tr5 vss 3f
cw_tr_b0 tr_b0 vss 3f
cw_tr_b1 tr_b1 vss 3f
cw_tr_b2 tr_b2 vss 3f
cw_tr_b3 tr_b3 vss 3f
cw_tr_b4 tr_b4 vss 3f
cw_tr_b5 tr_b5 vss 3f
cw_trf0 trf0 vss 3f
cw_trf1 trf1 vss 3f
cw_trf2 trf2 vss 3f
cw_trf3 trf3 vss 3f
cw_trf4 trf4 vss 3f
cw_trf5 trf5 vss 3f
cw_trf_b0 trf_b0 vss 3f
cw_trf_b1 trf_b1 vss 3f
cw_trf_b2 trf_b2 vss 3f
cw_trf_b3 trf_b3 vss 3f
cw_trf_b4 trf_b4 vss 3f
cw_trf_b5 trf_b5 vss 3f
.ends strumdac_strumdac
