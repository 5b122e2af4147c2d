strumdac bias: operating point of the bias loops and rail, read from a transient after a supply ramp
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vcm_src dcm 0 0.6
rcm dcm vcm 100
vmode dmode 0 pwl(0 0 10u {fast * vdd})
rmode dmode mode 1k
vmode_b dmode_b 0 pwl(0 0 10u {(1 - fast) * vdd})
rmode_b dmode_b mode_b 1k

* powered up
ron vdd on 1k
ron_b 0 on_b 1k

* the amplifier as in strumdac_amp, with ammeters in the well drives
xbias vdd 0 vcm vddi vbn vbp mode mode_b on on_b an_out ap_out drive drive mode_d_b strumdac_bias
vwell_n an_out vbn 0
vwell_p ap_out vbp 0
xota vcm vcm sum out vdd vddi 0 vbn vbp mode mode_b mode_d_b strumdac_ota
cw_vddi vddi 0 20f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f

* dac network with the tap near vcm
vtap_src dtap 0 0.6
rtap dtap tap 8k
xgain tap sum out mode mode_b on_b vdd 0 strumdac_gain
cload out 0 10p

* unit cell tied at its trip point, on the amplifier's rail and wells
vcell vddi vddq 0
xq vq vq vddq 0 vbp vbn strumdac_inv

.control
set num_threads=1
tran 20n 60u 0 20n
meas tran vbn_v avg v(vbn) from=55u to=60u
meas tran vbp_v avg v(vbp) from=55u to=60u
meas tran vddi_v avg v(vddi) from=55u to=60u
meas tran vq_v avg v(vq) from=55u to=60u
meas tran vcm_v avg v(vcm) from=55u to=60u
meas tran cell_a avg i(vcell) from=55u to=60u
meas tran well_n_a avg i(vwell_n) from=55u to=60u
meas tran well_p_a avg i(vwell_p) from=55u to=60u
meas tran idd_a avg i(vsup) from=55u to=60u
* the rail's swing over the same window, so that an oscillation cannot hide in an average
meas tran vddi_max max v(vddi) from=55u to=60u
meas tran vddi_min min v(vddi) from=55u to=60u
let trip_mv = (vq_v - vcm_v) * 1e3
let trip_error_mv = abs(trip_mv)
let forward_n_v = vbn_v
let forward_p_v = vddi_v - vbp_v
let forward_max_v = max(forward_n_v, forward_p_v)
let cell_ua = cell_a * 1e6
let junction_na = (abs(well_n_a) + abs(well_p_a)) * 1e9
let idd_ua = -idd_a * 1e6
let junction_pct = junction_na * 1e-3 / idd_ua * 100
let ripple_mv = (vddi_max - vddi_min) * 1e3
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "vddi_v = $&vddi_v"
echo "forward_n_v = $&forward_n_v"
echo "forward_p_v = $&forward_p_v"
echo "forward_max_v = $&forward_max_v"
echo "trip_mv = $&trip_mv"
echo "trip_error_mv = $&trip_error_mv"
echo "cell_ua = $&cell_ua"
echo "junction_na = $&junction_na"
echo "junction_pct = $&junction_pct"
echo "idd_amp_ua = $&idd_ua"
echo "ripple_mv = $&ripple_mv"
.endc
.end
