strumdac gain network: capacitance at sum and the dc ratio rf / rin
.include spice/strumdac_gain.spice
.options reltol=1e-6 vntol=1e-8 abstol=1e-13

vsup vdd 0 {vdd}
vmode mode 0 {fast * vdd}
vmode_b mode_b 0 {(1 - fast) * vdd}
von on 0 {vdd}
von_b on_b 0 0

* out, tap and the supplies are ac ground, and sum is driven by 1 a
vtap tap 0 0.6
vout out 0 0.6
xgain tap sum out mode mode_b on_b vdd 0 strumdac_gain
isum 0 sum dc 0 ac 1

* cf's own plate-to-plate capacitance, from a copy of the kit device
vplate plate 0 dc 0 ac 1
xplate plate 0 sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* a second network with its ends held, for rf / rin
vratio_tap rtap 0 0.7
vratio_sum rsum 0 0.6
vratio_out rout 0 0.5
xratio rtap rsum rout mode mode_b on_b vdd 0 strumdac_gain

.control
set num_threads=1
op
let ratio = -i(vratio_tap) / i(vratio_out)
echo "ratio = $&ratio"
ac lin 1 1meg 1meg
let c_all = imag(1 / v(sum)) / (2 * pi * 1e6)
let c_plate = imag(-i(vplate)) / (2 * pi * 1e6)
let csum_pf = (c_all - c_plate) * 1e12
let cf_pf = c_plate * 1e12
echo "cf_pf = $&cf_pf"
echo "csum_pf = $&csum_pf"
.endc
.end
