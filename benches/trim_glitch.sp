strumdac trim glitch: mode changes of a trimmed part, each mode with its own searched code
.include @HEADER@
.include @NETLIST@
.include @CELLS@
.include @CTRL@
* reltol 1e-4 moves the peaks by 0.02 mV against 1e-5 and halves the run
.options reltol=1e-4 vntol=1e-8 abstol=1e-13
.param lp0=0 lp1=0 lp2=0 lp3=0 lp4=0 lp5=0 f0=0 f1=0 f2=0 f3=0 f4=0 f5=0 tapv=0.6

vsup vsup 0 @VDD@
rsup vsup vdd 1
vcm_src dcm 0 0.6
rcm dcm vcm 100

* the selected tap through the selector's resistance, at vcm while the codes are searched
vtap_src dtap 0 {tapv}
rtap dtap tap 8k

* loads at 0.2, 0.3 and 0.4 us write the low-power code and the fast code with en = 0 and wake
* the part in fast mode; 12 us enters low-power mode for the first time, 20 us fast mode again
vrst drst 0 pwl(0 0 100n 0 101n @VDD@)
vclk dclk 0 pwl(0 0 199n 0 200n @VDD@ 210n @VDD@ 211n 0 299n 0 300n @VDD@ 310n @VDD@ 311n 0 399n 0 400n @VDD@ 410n @VDD@ 411n 0 11999n 0 12000n @VDD@ 12010n @VDD@ 12011n 0 19999n 0 20000n @VDD@ 20010n @VDD@ 20011n 0)
vload dload 0 pwl(0 0 180n 0 181n @VDD@ 205n @VDD@ 206n 0 280n 0 281n @VDD@ 305n @VDD@ 306n 0 380n 0 381n @VDD@ 405n @VDD@ 406n 0 11980n 0 11981n @VDD@ 12005n @VDD@ 12006n 0 19980n 0 19981n @VDD@ 20005n @VDD@ 20006n 0)
vfast dfast 0 pwl(0 0 260n 0 261n @VDD@ 11960n @VDD@ 11961n 0 19960n 0 19961n @VDD@)
ven den 0 pwl(0 0 360n 0 361n @VDD@)
vtrim0 dtrim0 0 pwl(0 {@VDD@ * lp0} 260n {@VDD@ * lp0} 261n {@VDD@ * f0} 11960n {@VDD@ * f0} 11961n {@VDD@ * lp0} 19960n {@VDD@ * lp0} 19961n {@VDD@ * f0})
vtrim1 dtrim1 0 pwl(0 {@VDD@ * lp1} 260n {@VDD@ * lp1} 261n {@VDD@ * f1} 11960n {@VDD@ * f1} 11961n {@VDD@ * lp1} 19960n {@VDD@ * lp1} 19961n {@VDD@ * f1})
vtrim2 dtrim2 0 pwl(0 {@VDD@ * lp2} 260n {@VDD@ * lp2} 261n {@VDD@ * f2} 11960n {@VDD@ * f2} 11961n {@VDD@ * lp2} 19960n {@VDD@ * lp2} 19961n {@VDD@ * f2})
vtrim3 dtrim3 0 pwl(0 {@VDD@ * lp3} 260n {@VDD@ * lp3} 261n {@VDD@ * f3} 11960n {@VDD@ * f3} 11961n {@VDD@ * lp3} 19960n {@VDD@ * lp3} 19961n {@VDD@ * f3})
vtrim4 dtrim4 0 pwl(0 {@VDD@ * lp4} 260n {@VDD@ * lp4} 261n {@VDD@ * f4} 11960n {@VDD@ * f4} 11961n {@VDD@ * lp4} 19960n {@VDD@ * lp4} 19961n {@VDD@ * f4})
vtrim5 dtrim5 0 pwl(0 {@VDD@ * lp5} 260n {@VDD@ * lp5} 261n {@VDD@ * f5} 11960n {@VDD@ * f5} 11961n {@VDD@ * lp5} 19960n {@VDD@ * lp5} 19961n {@VDD@ * f5})
vcode dcode 0 0
rrst drst rst_n 1k
rclk dclk clk 1k
rload dload load 1k
rfast dfast fast 1k
ren den en 1k
rtrim0 dtrim0 trim0 1k
rtrim1 dtrim1 trim1 1k
rtrim2 dtrim2 trim2 1k
rtrim3 dtrim3 trim3 1k
rtrim4 dtrim4 trim4 1k
rtrim5 dtrim5 trim5 1k

xctrl clk rst_n load fast dcode dcode dcode dcode dcode dcode en trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 mode_q mode_b_q on_q on_b_q tr0_q tr1_q tr2_q tr3_q tr4_q tr5_q tr_b0_q tr_b1_q tr_b2_q tr_b3_q tr_b4_q tr_b5_q trf0_q trf1_q trf2_q trf3_q trf4_q trf5_q trf_b0_q trf_b1_q trf_b2_q trf_b3_q trf_b4_q trf_b5_q root_p root_p_b vdd 0 strumdac_ctrl

* 0 V from the logic to the core in the transient; while reset holds the registers at 0, the
* searches set the core's lines through them by alter
vx_mode mode mode_q 0
vx_mode_b mode_b mode_b_q 0
vx_on on on_q 0
vx_on_b on_b on_b_q 0
vx_tr0 tr0 tr0_q 0
vx_tr1 tr1 tr1_q 0
vx_tr2 tr2 tr2_q 0
vx_tr3 tr3 tr3_q 0
vx_tr4 tr4 tr4_q 0
vx_tr5 tr5 tr5_q 0
vx_tr_b0 tr_b0 tr_b0_q 0
vx_tr_b1 tr_b1 tr_b1_q 0
vx_tr_b2 tr_b2 tr_b2_q 0
vx_tr_b3 tr_b3 tr_b3_q 0
vx_tr_b4 tr_b4 tr_b4_q 0
vx_tr_b5 tr_b5 tr_b5_q 0
vx_trf0 trf0 trf0_q 0
vx_trf1 trf1 trf1_q 0
vx_trf2 trf2 trf2_q 0
vx_trf3 trf3 trf3_q 0
vx_trf4 trf4 trf4_q 0
vx_trf5 trf5 trf5_q 0
vx_trf_b0 trf_b0 trf_b0_q 0
vx_trf_b1 trf_b1 trf_b1_q 0
vx_trf_b2 trf_b2 trf_b2_q 0
vx_trf_b3 trf_b3 trf_b3_q 0
vx_trf_b4 trf_b4 trf_b4_q 0
vx_trf_b5 trf_b5 trf_b5_q 0

xgain tap sum out mode mode_b on_b vdd 0 strumdac_gain
xamp vcm sum out vdd 0 mode mode_b on on_b vtrim vtrimf vddi strumdac_amp
xtrim vddi vcm vtrim on on_b tr0 tr1 tr2 tr3 tr4 tr5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 vdd 0 strumdac_trim
xtrimf vddi vcm vtrimf on on_b trf0 trf1 trf2 trf3 trf4 trf5 trf_b0 trf_b1 trf_b2 trf_b3 trf_b4 trf_b5 vdd 0 strumdac_trim_fast
cload out 0 10p

.control
set num_threads=1
.endc
.end
