strumdac bias_loop: loop gain of the two well loops and the rail loop, each broken at its amplifier output
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
vcm_src dcm 0 0.6
rcm dcm vcm 100
vmode dmode 0 {fast * vdd}
rmode dmode mode 1k
vmode_b dmode_b 0 {(1 - fast) * vdd}
rmode_b dmode_b mode_b 1k

* powered up
ron vdd on 1k
ron_b 0 on_b 1k

* the amplifier as in strumdac_amp, with a double-injection probe in each loop
xbias vdd 0 vcm vddi vbn vbp mode mode_b on on_b an_out ap_out ar_out drive mode_d_b strumdac_bias
vinj_an vbn an_out dc 0 ac 0
iinj_an 0 vbn dc 0 ac 0
vinj_ap vbp ap_out dc 0 ac 0
iinj_ap 0 vbp dc 0 ac 0
vinj_ar drive ar_out dc 0 ac 0
iinj_ar 0 drive dc 0 ac 0
xota vcm vcm sum out vdd vddi 0 vbn vbp mode mode_b mode_d_b strumdac_ota
cw_vddi vddi 0 20f
cw_vbn vbn 0 20f
cw_vbp vbp 0 20f

vtap_src dtap 0 0.6
rtap dtap tap 8k
xgain tap sum out mode mode_b on_b vdd 0 strumdac_gain
cload out 0 10p

* output range of each loop amplifier, open loop, on copies of the block's own tail biases
bcopy vb_copy 0 v = v(xbias.vb)
bcopy_n vbt_copy 0 v = v(xbias.vbt)
vrange_in range_in 0 0.6
xrange range_in vcm range_out vb_copy vdd 0 strumdac_biasamp
vrange_ar_in range_ar_in 0 0.6
xrange_ar range_ar_in vcm range_ar_out vbt_copy vdd 0 strumdac_biasamp_n

* output range of ap: its own leaf on the nmos tail bias, loaded by its feedback divider,
* differential input swept open loop around the common mode that ap sees in the block. a closed
* loop puts its steepest slope where the pair turns on, and a common mode that follows the
* output latches the pair off, so neither gives the range.
bcopy_fb range_ap_fb 0 v = v(xbias.tap_well)
vrange_ap_in range_ap_in range_ap_fb 0
xrange_ap range_ap_in range_ap_fb range_ap_out vbt_copy vdd 0 strumdac_wellamp_n
xrange_ap_r1 range_ap_out range_ap_tap 0 sky130_fd_pr__res_high_po_0p35 l=2000
xrange_ap_r2 range_ap_tap range_ap_r2 0 sky130_fd_pr__res_high_po_0p35 l=2000
xrange_ap_r3 range_ap_r2 range_ap_r3 0 sky130_fd_pr__res_high_po_0p35 l=2000
xrange_ap_r4 range_ap_r3 0 0 sky130_fd_pr__res_high_po_0p35 l=2000

.control
set num_threads=1
op
echo "level_an $&v(vbn) 1" > loop.txt
echo "level_ar $&v(drive) 3" >> loop.txt
echo "level_ap $&v(vbp) 2" >> loop.txt
* ap's loop gain stays under one by design (0.47 to 0.64 over the corners); under 0.2 it is dead
echo "below_unity_ap 0.2" >> loop.txt
echo "forward_n_v = $&v(vbn)"
let forward_p = v(vddi) - v(vbp)
echo "forward_p_v = $&forward_p"

dc vrange_in 0.45 0.75 2m
wrdata sweep1.dat v(range_out)
dc vrange_ap_in -50m 50m 0.5m
wrdata sweep2.dat v(range_ap_out)
dc vrange_ar_in 0.45 0.75 2m
wrdata sweep3.dat v(range_ar_out)

alter @vinj_an[acmag] = 1
ac dec 20 10 100meg
wrdata an_v.dat v(an_out) v(vbn)
alter @vinj_an[acmag] = 0
alter @iinj_an[acmag] = 1
ac dec 20 10 100meg
wrdata an_i.dat i(vinj_an)
alter @iinj_an[acmag] = 0

alter @vinj_ap[acmag] = 1
ac dec 20 10 100meg
wrdata ap_v.dat v(ap_out) v(vbp)
alter @vinj_ap[acmag] = 0
alter @iinj_ap[acmag] = 1
ac dec 20 10 100meg
wrdata ap_i.dat i(vinj_ap)
alter @iinj_ap[acmag] = 0

alter @vinj_ar[acmag] = 1
ac dec 20 10 100meg
wrdata ar_v.dat v(ar_out) v(drive)
alter @vinj_ar[acmag] = 0
alter @iinj_ar[acmag] = 1
ac dec 20 10 100meg
wrdata ar_i.dat i(vinj_ar)
.endc
.end
