strumdac offset: amplifier in its own feedback network with the tap at vcm, and a small-step check
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice
.include spice/strumdac_amp.spice
.options reltol=1e-6 vntol=1e-8 abstol=1e-13

vsup vsup 0 {vdd}
rsup vsup vdd 1
vcm_src dcm 0 0.6
rcm dcm vcm 100

* tap at vcm through the selector and string resistance, with a 10 mv step
vtap_src dtap 0 dc 0.6 pulse(0.6 0.61 2u 10n 10n 6u)
rtap dtap tap 8k

vmode dmode 0 {fast * vdd}
rmode dmode mode 1k
vmode_b dmode_b 0 {(1 - fast) * vdd}
rmode_b dmode_b mode_b 1k

* powered up
ron vdd on 1k
ron_b 0 on_b 1k

xgain tap sum out mode mode_b on_b vdd 0 strumdac_gain
xamp vcm sum out vdd 0 mode mode_b on on_b vcm vcm vddi strumdac_amp
cload out 0 10p

.control
set num_threads=1
op
let vos = v(sum) - v(vcm)
echo "vos $&vos" > offset.txt
tran 20n 18u
meas tran v_dc find v(out) at=1.9u
meas tran v_during find v(out) at=7.9u
meas tran v_end find v(out) at=18u
echo "step $&v_dc $&v_during $&v_end -0.0098" >> offset.txt
.endc
.end
