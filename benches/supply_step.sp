strumdac supply step: output while vdd steps between 1.2 and 1.32 v with the code held
.include spice/strumdac_string.spice
.include spice/strumdac_selector.spice
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice
.include spice/strumdac_amp.spice
.include spice/strumdac_trim.spice
.include spice/strumdac_trim_fast.spice
.include spice/strumdac_core.spice
.options reltol=1e-5 vntol=1e-8 abstol=1e-13
.param code=63 fast=1
* the step spans the whole supply range, with the corner's own supply inside it
.param low={min(vdd, 1.2)} high={max(vdd, 1.32)}
.param b0={floor(code / 1) - 2 * floor(code / 2)}
.param b1={floor(code / 2) - 2 * floor(code / 4)}
.param b2={floor(code / 4) - 2 * floor(code / 8)}
.param b3={floor(code / 8) - 2 * floor(code / 16)}
.param b4={floor(code / 16) - 2 * floor(code / 32)}
.param b5={floor(code / 32) - 2 * floor(code / 64)}

* 1.2 v, up to 1.32 v in 1 us from 15 us, down again in 1 us from 25 us
vsup vsup 0 pwl(0 {low} 15u {low} 16u {high} 25u {high} 26u {low})
rsup vsup vdd 1
vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100
vcm_src dcm 0 0.6
rcm dcm vcm 100

* code and mode held, every logic level on the stepped supply through 1 kohm
vs0 ds0 0 pwl(0 {b0 * low} 15u {b0 * low} 16u {b0 * high} 25u {b0 * high} 26u {b0 * low})
vsb0 dsb0 0 pwl(0 {(1 - b0) * low} 15u {(1 - b0) * low} 16u {(1 - b0) * high} 25u {(1 - b0) * high} 26u {(1 - b0) * low})
vs1 ds1 0 pwl(0 {b1 * low} 15u {b1 * low} 16u {b1 * high} 25u {b1 * high} 26u {b1 * low})
vsb1 dsb1 0 pwl(0 {(1 - b1) * low} 15u {(1 - b1) * low} 16u {(1 - b1) * high} 25u {(1 - b1) * high} 26u {(1 - b1) * low})
vs2 ds2 0 pwl(0 {b2 * low} 15u {b2 * low} 16u {b2 * high} 25u {b2 * high} 26u {b2 * low})
vsb2 dsb2 0 pwl(0 {(1 - b2) * low} 15u {(1 - b2) * low} 16u {(1 - b2) * high} 25u {(1 - b2) * high} 26u {(1 - b2) * low})
vs3 ds3 0 pwl(0 {b3 * low} 15u {b3 * low} 16u {b3 * high} 25u {b3 * high} 26u {b3 * low})
vsb3 dsb3 0 pwl(0 {(1 - b3) * low} 15u {(1 - b3) * low} 16u {(1 - b3) * high} 25u {(1 - b3) * high} 26u {(1 - b3) * low})
vs4 ds4 0 pwl(0 {b4 * low} 15u {b4 * low} 16u {b4 * high} 25u {b4 * high} 26u {b4 * low})
vsb4 dsb4 0 pwl(0 {(1 - b4) * low} 15u {(1 - b4) * low} 16u {(1 - b4) * high} 25u {(1 - b4) * high} 26u {(1 - b4) * low})
vs5 ds5 0 pwl(0 {b5 * low} 15u {b5 * low} 16u {b5 * high} 25u {b5 * high} 26u {b5 * low})
vsb5 dsb5 0 pwl(0 {(1 - b5) * low} 15u {(1 - b5) * low} 16u {(1 - b5) * high} 25u {(1 - b5) * high} 26u {(1 - b5) * low})
rs0 ds0 s0 1k
rsb0 dsb0 s_b0 1k
rs1 ds1 s1 1k
rsb1 dsb1 s_b1 1k
rs2 ds2 s2 1k
rsb2 dsb2 s_b2 1k
rs3 ds3 s3 1k
rsb3 dsb3 s_b3 1k
rs4 ds4 s4 1k
rsb4 dsb4 s_b4 1k
rs5 ds5 s5 1k
rsb5 dsb5 s_b5 1k
vmode dmode 0 pwl(0 {fast * low} 15u {fast * low} 16u {fast * high} 25u {fast * high} 26u {fast * low})
rmode dmode mode 1k
vmode_b dmode_b 0 pwl(0 {(1 - fast) * low} 15u {(1 - fast) * low} 16u {(1 - fast) * high} 25u {(1 - fast) * high} 26u {(1 - fast) * low})
rmode_b dmode_b mode_b 1k

* powered up, trim code 0
von don 0 {vdd}
ron don on 1k
von_b don_b 0 0
ron_b don_b on_b 1k
vtz tz 0 0
vtzb tzb 0 {vdd}

xcore vrefh vrefl vcm out s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 mode mode_b on on_b tz tz tz tz tz tz tzb tzb tzb tzb tzb tzb tz tz tz tz tz tz tzb tzb tzb tzb tzb tzb s_b5 s5 vdd 0 strumdac_core
cload out 0 10p

.control
set num_threads=1
tran 20n 35u 12u
meas tran out_low avg v(out) from=13u to=15u
meas tran out_high avg v(out) from=23u to=25u
let shift_mv = (out_high - out_low) * 1e3
echo "supply_shift_mv = $&shift_mv"
echo "edge 15e-6 1" > glitch.txt
echo "edge 25e-6 0" >> glitch.txt
wrdata glitch.dat v(out)
.endc
.end
