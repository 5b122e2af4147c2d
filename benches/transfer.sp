strumdac transfer: zero-scale and end-point gain errors, and the power-down switches' share, from operating points at codes 0 and 63
.include spice/strumdac_string.spice
.include spice/strumdac_selector.spice
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice
.include spice/strumdac_amp.spice
.include spice/strumdac_trim.spice
.include spice/strumdac_trim_fast.spice
.include spice/strumdac_core.spice
.options reltol=1e-6 vntol=1e-8 abstol=1e-13

* supplies and references through their source impedances
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100
vcm_src dcm 0 dc 0.6 pulse(0.6 0.62 2u 10n 10n 6u)
rcm dcm vcm 100

* code to select levels, each line through 1 kohm
vcode code 0 dc 0
bs0 ds0 0 v = {vdd} * (floor(v(code) / 1 + 1e-3) - 2 * floor(v(code) / 2 + 1e-3))
bsb0 dsb0 0 v = {vdd} - v(ds0)
rs0 ds0 s0 1k
rsb0 dsb0 s_b0 1k
bs1 ds1 0 v = {vdd} * (floor(v(code) / 2 + 1e-3) - 2 * floor(v(code) / 4 + 1e-3))
bsb1 dsb1 0 v = {vdd} - v(ds1)
rs1 ds1 s1 1k
rsb1 dsb1 s_b1 1k
bs2 ds2 0 v = {vdd} * (floor(v(code) / 4 + 1e-3) - 2 * floor(v(code) / 8 + 1e-3))
bsb2 dsb2 0 v = {vdd} - v(ds2)
rs2 ds2 s2 1k
rsb2 dsb2 s_b2 1k
bs3 ds3 0 v = {vdd} * (floor(v(code) / 8 + 1e-3) - 2 * floor(v(code) / 16 + 1e-3))
bsb3 dsb3 0 v = {vdd} - v(ds3)
rs3 ds3 s3 1k
rsb3 dsb3 s_b3 1k
bs4 ds4 0 v = {vdd} * (floor(v(code) / 16 + 1e-3) - 2 * floor(v(code) / 32 + 1e-3))
bsb4 dsb4 0 v = {vdd} - v(ds4)
rs4 ds4 s4 1k
rsb4 dsb4 s_b4 1k
bs5 ds5 0 v = {vdd} * (floor(v(code) / 32 + 1e-3) - 2 * floor(v(code) / 64 + 1e-3))
bsb5 dsb5 0 v = {vdd} - v(ds5)
rs5 ds5 s5 1k
rsb5 dsb5 s_b5 1k

* mode
vmode dmode 0 {fast * vdd}
rmode dmode mode 1k
vmode_b dmode_b 0 {(1 - fast) * vdd}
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
* each op is a plot of its own, so the outputs are kept in variables
op
let sample = v(out)
set out_zero = "$&sample"
let string_share = (v(vrefh) - v(xcore.t64)) / (v(vrefh) - v(vrefl))
set string_zero = "$&string_share"
alter vcode dc = 63
op
let sample = v(out)
set out_full = "$&sample"
let string_share = (v(vrefh) - v(xcore.t64)) / (v(vrefh) - v(vrefl))
set string_full = "$&string_share"

* a 20 mv step on vcm at code 63 must move the output by about 40 mv and let it return;
* a latched or dead loop prints 999 for both figures
tran 20n 18u
meas tran v_dc find v(out) at=1.9u
meas tran v_during find v(out) at=7.9u
meas tran v_end find v(out) at=18u
let moved = (v_during - v_dc) / 0.04
let returned = abs(v_end - v_dc) / 0.0125
let loop_ok = moved >= 0.5 & moved <= 1.5 & returned <= 0.5

let out_zero = $out_zero
let out_full = $out_full
let zero_signed = (out_zero - 0.2) / 0.0125
let gain_signed = ((out_full - out_zero) / 63 / 0.0125 - 1) * 100
let zero_error_lsb = loop_ok ? abs(zero_signed) : 999
let gain_error_pct = loop_ok ? abs(gain_signed) : 999
echo "out_zero_v = $&out_zero"
echo "out_full_v = $&out_full"
echo "loop_moved = $&moved"
echo "zero_signed_lsb = $&zero_signed"
echo "gain_signed_pct = $&gain_signed"
echo "zero_error_lsb = $&zero_error_lsb"

* power-down switch's share of the end-point lsb at each end code: the string switch shortens
* every tap step by its drop over the reference span. A share that moves by more than half the
* row's limit between the codes bends the transfer curve and counts as 999.
let share_zero = -100 * $string_zero
let share_full = -100 * $string_full
let share_move_pct = abs(share_full - share_zero)
let share_worst = (abs(share_zero) + abs(share_full) + abs(abs(share_zero) - abs(share_full))) / 2
let switch_share_pct = share_move_pct <= 0.25 ? share_worst : 999
echo "share_zero_pct = $&share_zero"
echo "share_full_pct = $&share_full"
echo "share_move_pct = $&share_move_pct"
echo "switch_share_pct = $&switch_share_pct"
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
