.subckt strumdac_core vrefh vrefl vcm out s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 mode mode_b on on_b tr0 tr1 tr2 tr3 tr4 tr5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 trf0 trf1 trf2 trf3 trf4 trf5 trf_b0 trf_b1 trf_b2 trf_b3 trf_b4 trf_b5 root_p root_p_b vdd vss
xstring vrefl vrefh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 on_b vss strumdac_string
xselector t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 tap s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 root_p root_p_b on vdd vss strumdac_selector
xgain tap sum out mode mode_b on_b vdd vss strumdac_gain
xamp vcm sum out vdd vss mode mode_b on on_b vtrim vtrimf vddi strumdac_amp
xtrim vddi vcm vtrim on on_b tr0 tr1 tr2 tr3 tr4 tr5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 vdd vss strumdac_trim
xtrimf vddi vcm vtrimf on on_b trf0 trf1 trf2 trf3 trf4 trf5 trf_b0 trf_b1 trf_b2 trf_b3 trf_b4 trf_b5 vdd vss strumdac_trim_fast
.ends strumdac_core
