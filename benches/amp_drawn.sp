strumdac_amp drawn: rail and output with the tap at vcm, read from a transient after a supply ramp

vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vcm_src dcm 0 0.6
rcm dcm vcm 100
vmode dmode 0 pwl(0 0 10u {vdd})
rmode dmode mode 1k
vmode_b dmode_b 0 0
rmode_b dmode_b mode_b 1k

* powered up
ron vdd on 1k
ron_b 0 on_b 1k

xamp vcm sum out vdd 0 mode mode_b on on_b vcm vcm vddi strumdac_amp

* rin and rf as in the dac, with the tap at vcm, so the output sits at vcm too
vtap_src dtap 0 0.6
rtap dtap tap 8k
xrin tap sum 0 sky130_fd_pr__res_high_po w=0.35 l=398
xrf sum out 0 sky130_fd_pr__res_high_po w=0.35 l=398
xcf out sum sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3
cload out 0 10p

.control
set num_threads=1
tran 20n 40u 0 20n
meas tran vddi_v avg v(vddi) from=35u to=40u
meas tran out_v avg v(out) from=35u to=40u
let out_error_mv = abs(out_v - 0.6) * 1e3
echo "vddi_v = $&vddi_v"
echo "out_error_mv = $&out_error_mv"
.endc
.end
