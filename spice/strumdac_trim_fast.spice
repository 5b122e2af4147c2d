.subckt strumdac_trim_fast vddi vcm vtrimf on on_b trf0 trf1 trf2 trf3 trf4 trf5 trf_b0 trf_b1 trf_b2 trf_b3 trf_b4 trf_b5 vdd vss

* power-down switches at both ends, 1 um gates of a few kohm against the string's 3.9 mohm
* the top switch's n-well is on vdd, so it stays reverse-biased while vddi is clamped low
xtop vddi on_b rt0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbot rb40 on vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rtop, 36 segments of 20 ru and 4 units of 2 ru
* units of 2 ru double the step; 36 and 40 segments with 8 and 16 ru keep (rtop + 64 ru) /
* (rbot + 48 ru) at 11/12 and the string at vddi / 1656 ru, about 0.3 ua, as in strumdac_trim
xrt1 rt0 rt1 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt5 rt4 rt5 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt6 rt5 rt6 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt7 rt6 rt7 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt8 rt7 rt8 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt9 rt8 rt9 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt10 rt9 rt10 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt11 rt10 rt11 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt12 rt11 rt12 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt13 rt12 rt13 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt14 rt13 rt14 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt15 rt14 rt15 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt16 rt15 rt16 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt17 rt16 rt17 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt18 rt17 rt18 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt19 rt18 rt19 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt20 rt19 rt20 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt21 rt20 rt21 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt22 rt21 rt22 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt23 rt22 rt23 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt24 rt23 rt24 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt25 rt24 rt25 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt26 rt25 rt26 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt27 rt26 rt27 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt28 rt27 rt28 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt29 rt28 rt29 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt30 rt29 rt30 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt31 rt30 rt31 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt32 rt31 rt32 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt33 rt32 rt33 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt34 rt33 rt34 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt35 rt34 rt35 vss sky130_fd_pr__res_high_po_0p35 l=46
xrt36 rt35 rt36 vss sky130_fd_pr__res_high_po_0p35 l=46
xrtu1 rt36 rtu1 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrtu2 rtu1 rtu2 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrtu3 rtu2 rtu3 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrtu4 rtu3 t56 vss sky130_fd_pr__res_high_po_0p35 l=3.73

* unit string, tap k above unit k
* 3.73 um is twice the 1.38 um unit with its contacts, so the step is vddi / 828, 1.39 mv at 1.15 v
xru56 t56 t55 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru55 t55 t54 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru54 t54 t53 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru53 t53 t52 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru52 t52 t51 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru51 t51 t50 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru50 t50 t49 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru49 t49 t48 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru48 t48 t47 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru47 t47 t46 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru46 t46 t45 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru45 t45 t44 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru44 t44 t43 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru43 t43 t42 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru42 t42 t41 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru41 t41 t40 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru40 t40 t39 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru39 t39 t38 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru38 t38 t37 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru37 t37 t36 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru36 t36 t35 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru35 t35 t34 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru34 t34 t33 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru33 t33 t32 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru32 t32 t31 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru31 t31 t30 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru30 t30 t29 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru29 t29 t28 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru28 t28 t27 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru27 t27 t26 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru26 t26 t25 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru25 t25 t24 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru24 t24 t23 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru23 t23 t22 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru22 t22 t21 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru21 t21 t20 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru20 t20 t19 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru19 t19 t18 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru18 t18 t17 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru17 t17 t16 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru16 t16 t15 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru15 t15 t14 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru14 t14 t13 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru13 t13 t12 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru12 t12 t11 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru11 t11 t10 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru10 t10 t9 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru9 t9 t8 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru8 t8 t7 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru7 t7 t6 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru6 t6 t5 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru5 t5 t4 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru4 t4 t3 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru3 t3 t2 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru2 t2 t1 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xru1 t1 t0 vss sky130_fd_pr__res_high_po_0p35 l=3.73

* rbot, 8 units of 2 ru and 40 segments of 20 ru
xrbu1 t0 rbu1 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrbu2 rbu1 rbu2 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrbu3 rbu2 rbu3 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrbu4 rbu3 rbu4 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrbu5 rbu4 rbu5 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrbu6 rbu5 rbu6 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrbu7 rbu6 rbu7 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrbu8 rbu7 rb0 vss sky130_fd_pr__res_high_po_0p35 l=3.73
xrb1 rb0 rb1 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb5 rb4 rb5 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb6 rb5 rb6 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb7 rb6 rb7 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb8 rb7 rb8 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb9 rb8 rb9 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb10 rb9 rb10 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb11 rb10 rb11 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb12 rb11 rb12 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb13 rb12 rb13 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb14 rb13 rb14 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb15 rb14 rb15 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb16 rb15 rb16 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb17 rb16 rb17 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb18 rb17 rb18 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb19 rb18 rb19 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb20 rb19 rb20 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb21 rb20 rb21 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb22 rb21 rb22 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb23 rb22 rb23 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb24 rb23 rb24 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb25 rb24 rb25 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb26 rb25 rb26 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb27 rb26 rb27 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb28 rb27 rb28 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb29 rb28 rb29 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb30 rb29 rb30 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb31 rb30 rb31 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb32 rb31 rb32 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb33 rb32 rb33 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb34 rb33 rb34 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb35 rb34 rb35 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb36 rb35 rb36 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb37 rb36 rb37 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb38 rb37 rb38 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb39 rb38 rb39 vss sky130_fd_pr__res_high_po_0p35 l=46
xrb40 rb39 rb40 vss sky130_fd_pr__res_high_po_0p35 l=46
* fine tree, vtf to taps 24 to 31 by trim[2:0]
* it carries no dc current, so 4 um gates
xf1_0n t24 trf_b0 f1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_0p t24 trf0 f1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_1n t25 trf0 f1_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_1p t25 trf_b0 f1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_2n t26 trf_b0 f1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_2p t26 trf0 f1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_3n t27 trf0 f1_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_3p t27 trf_b0 f1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_4n t28 trf_b0 f1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_4p t28 trf0 f1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_5n t29 trf0 f1_2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_5p t29 trf_b0 f1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_6n t30 trf_b0 f1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_6p t30 trf0 f1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_7n t31 trf0 f1_3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_7p t31 trf_b0 f1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_0n f1_0 trf_b1 f2_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_0p f1_0 trf1 f2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_1n f1_1 trf1 f2_0 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_1p f1_1 trf_b1 f2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_2n f1_2 trf_b1 f2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_2p f1_2 trf1 f2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_3n f1_3 trf1 f2_1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_3p f1_3 trf_b1 f2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3_0n f2_0 trf_b2 vtf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3_0p f2_0 trf2 vtf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3_1n f2_1 trf2 vtf vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf3_1p f2_1 trf_b2 vtf vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* coarse tree, vcm to taps 0, 8, ..., 56 by trim[5:3] read as signed (trf5, trf_b4, trf_b3)
* the tap's imbalance current doubles with the step, to about 44 na at the end codes, but inpf
* counts half in the fast offset, so the 36 um gates of strumdac_trim hold the boundary step alike
xc1_0n t0 trf3 c1_0 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_0p t0 trf_b3 c1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_1n t8 trf_b3 c1_0 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_1p t8 trf3 c1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_2n t16 trf3 c1_1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_2p t16 trf_b3 c1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_3n t24 trf_b3 c1_1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_3p t24 trf3 c1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_4n t32 trf3 c1_2 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_4p t32 trf_b3 c1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_5n t40 trf_b3 c1_2 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_5p t40 trf3 c1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_6n t48 trf3 c1_3 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_6p t48 trf_b3 c1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_7n t56 trf_b3 c1_3 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc1_7p t56 trf3 c1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc2_0n c1_0 trf4 c2_0 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc2_0p c1_0 trf_b4 c2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc2_1n c1_1 trf_b4 c2_0 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc2_1p c1_1 trf4 c2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc2_2n c1_2 trf4 c2_1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc2_2p c1_2 trf_b4 c2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc2_3n c1_3 trf_b4 c2_1 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc2_3p c1_3 trf4 c2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc3_0n c2_0 trf_b5 vcm vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc3_0p c2_0 trf5 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc3_1n c2_1 trf5 vcm vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58
xc3_1p c2_1 trf_b5 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58

* output resistor, 8 segments of 20 ru, about 360 kohm: with the amplifier's 0.5 pF and 2 pF
* at inpf it filters the tree as inp's 400 kohm does, and it lies here, beside the segments that
* it matches, rather than in the amplifier
xro1 vtf ro1 vss sky130_fd_pr__res_high_po_0p35 l=46
xro2 ro1 ro2 vss sky130_fd_pr__res_high_po_0p35 l=46
xro3 ro2 ro3 vss sky130_fd_pr__res_high_po_0p35 l=46
xro4 ro3 ro4 vss sky130_fd_pr__res_high_po_0p35 l=46
xro5 ro4 ro5 vss sky130_fd_pr__res_high_po_0p35 l=46
xro6 ro5 ro6 vss sky130_fd_pr__res_high_po_0p35 l=46
xro7 ro6 ro7 vss sky130_fd_pr__res_high_po_0p35 l=46
xro8 ro7 vtrimf vss sky130_fd_pr__res_high_po_0p35 l=46
.ends strumdac_trim_fast
