strumdac mode: output shift and glitch when the mode changes with the code held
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
.param code=63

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

* low-power mode, fast from 15 us, low-power again from 25 us
vmode dmode 0 pwl(0 0 5u 0 5.001u {vdd} 15u {vdd} 15.001u 0)
rmode dmode mode 1k
vmode_b dmode_b 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 15u 0 15.001u {vdd})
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
tran 20n 25u 2u
meas tran out_lp avg v(out) from=3u to=5u
meas tran out_fast avg v(out) from=13u to=15u
echo "edge 5e-6 1" > glitch.txt
echo "edge 15e-6 0" >> glitch.txt
wrdata glitch.dat v(out)
let shift_mv = (out_fast - out_lp) * 1e3
let mode_shift_lsb = abs(shift_mv) / 12.5
echo "out_lp_v = $&out_lp"
echo "out_fast_v = $&out_fast"
echo "shift_mv = $&shift_mv"
echo "mode_shift_lsb = $&mode_shift_lsb"
.endc
.end
