strumdac linearity: dc sweep of the 64 codes with a small-step check of the amplifier loop
.include spice/strumdac_string.spice
.include spice/strumdac_selector.spice
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice
.include spice/strumdac_amp.spice
.include spice/strumdac_trim.spice
.include spice/strumdac_trim_fast.spice
.include spice/strumdac_core.spice
* each code's operating point goes straight to gmin stepping, which it needs in the kit's
* compatibility mode anyway; the failed plain newton run first cost about a quarter of the time
.options reltol=1e-6 vntol=1e-8 abstol=1e-13 noopiter

* supplies and references through their source impedances
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100
vcm_src dcm 0 dc 0.6 pulse(0.6 0.62 1u 10n 10n 4u)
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
echo "# linearity" > linearity.txt
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter vcode dc = $c
  op
  echo "vout $c $&v(out)" >> linearity.txt
end

* small step on vcm at mid-scale: the output must follow it and come back
alter vcode dc = 32
tran 20n 10u 0 50n
meas tran v_dc find v(out) at=0.9u
meas tran v_during find v(out) at=4.9u
meas tran v_end find v(out) at=10u
echo "step $&v_dc $&v_during $&v_end 0.04" >> linearity.txt
.endc
.end
