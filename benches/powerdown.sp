strumdac powerdown: supply, reference and well levels after the edge that turns the macro off
.include spice/strumdac_string.spice
.include spice/strumdac_selector.spice
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice
.include spice/strumdac_amp.spice
.include spice/strumdac_core.spice
* gear, since trapezoidal integration rings on the 1 ohm supply once every node is still
.options reltol=1e-4 abstol=1e-14 method=gear
.param code=32 fast=0

vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100
vcm_src dcm 0 0.6
rcm dcm vcm 100

* code held, each select line through 1 kohm
vs0 ds0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
vs1 ds1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vs2 ds2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vs3 ds3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vs4 ds4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vs5 ds5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
vsb0 dsb0 0 {vdd - vdd * (floor(code / 1) - 2 * floor(code / 2))}
vsb1 dsb1 0 {vdd - vdd * (floor(code / 2) - 2 * floor(code / 4))}
vsb2 dsb2 0 {vdd - vdd * (floor(code / 4) - 2 * floor(code / 8))}
vsb3 dsb3 0 {vdd - vdd * (floor(code / 8) - 2 * floor(code / 16))}
vsb4 dsb4 0 {vdd - vdd * (floor(code / 16) - 2 * floor(code / 32))}
vsb5 dsb5 0 {vdd - vdd * (floor(code / 32) - 2 * floor(code / 64))}
rs0 ds0 s0 1k
rs1 ds1 s1 1k
rs2 ds2 s2 1k
rs3 ds3 s3 1k
rs4 ds4 s4 1k
rs5 ds5 s5 1k
rsb0 dsb0 s_b0 1k
rsb1 dsb1 s_b1 1k
rsb2 dsb2 s_b2 1k
rsb3 dsb3 s_b3 1k
rsb4 dsb4 s_b4 1k
rsb5 dsb5 s_b5 1k

* mode held, so the mode switches are judged off in both states
vmode dmode 0 {fast * vdd}
rmode dmode mode 1k
vmode_b dmode_b 0 {(1 - fast) * vdd}
rmode_b dmode_b mode_b 1k

* on falls at 2 us with a 1 ns edge; trim code 0
von don 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
ron don on 1k
von_b don_b 0 pwl(0 0 2u 0 2.001u {vdd})
ron_b don_b on_b 1k
vtz tz 0 0
vtzb tzb 0 {vdd}

xcore vrefh vrefl vcm out s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 mode mode_b on on_b tz tz tz tz tz tz tzb tzb tzb tzb tzb tzb vdd 0 strumdac_core
cload out 0 10p

.control
set num_threads=1
* supply, reference pins, out, and each well beside the nodes that it could forward-bias
save i(vsup) i(vrefh_src) i(vrefl_src) v(out) v(xcore.vddi) v(xcore.xamp.vbn) v(xcore.xamp.vbp) v(xcore.xselector.vsn) v(xcore.xselector.vsp) v(xcore.xamp.xota.o1) v(xcore.xamp.xota.o2) v(xcore.xamp.xota.c) v(xcore.t64) v(xcore.tap) v(vrefl) v(xcore.sum) v(xcore.xgain.rin8) v(xcore.xgain.rf0)
tran 50n 200u 0 2u
wrdata powerdown.dat i(vsup) i(vrefh_src) i(vrefl_src) v(out) v(xcore.vddi) v(xcore.xamp.vbn) v(xcore.xamp.vbp) v(xcore.xselector.vsn) v(xcore.xselector.vsp) v(xcore.xamp.xota.o1) v(xcore.xamp.xota.o2) v(xcore.xamp.xota.c) v(xcore.t64) v(xcore.tap) v(vrefl) v(xcore.sum) v(xcore.xgain.rin8) v(xcore.xgain.rf0)
echo "edge 2e-6" > powerdown.txt
echo "window 150e-6 200e-6" >> powerdown.txt
.endc
.end
