strumdac settling: full-scale steps, code 0 to 63 and back, into 10 pf
.include spice/strumdac_string.spice
.include spice/strumdac_selector.spice
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice
.include spice/strumdac_amp.spice
.include spice/strumdac_trim.spice
.include spice/strumdac_trim_fast.spice
.include spice/strumdac_core.spice
.options reltol=1e-5
vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100
vcm_src dcm 0 0.6
rcm dcm vcm 100

* all select lines switch together between codes 0 and 63, 1 ns edges through 1 kohm
vsel dsel 0 dc 0 pwl(0 0 1u 0 1.001u {vdd} {1u + 5u + (1 - fast) * 20u} {vdd} {1.001u + 5u + (1 - fast) * 20u} 0)
vsel_b dsel_b 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.001u 0 {1u + 5u + (1 - fast) * 20u} 0 {1.001u + 5u + (1 - fast) * 20u} {vdd})
rs0 dsel s0 1k
rsb0 dsel_b s_b0 1k
rs1 dsel s1 1k
rsb1 dsel_b s_b1 1k
rs2 dsel s2 1k
rsb2 dsel_b s_b2 1k
rs3 dsel s3 1k
rsb3 dsel_b s_b3 1k
rs4 dsel s4 1k
rsb4 dsel_b s_b4 1k
rs5 dsel s5 1k
rsb5 dsel_b s_b5 1k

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
op
let vdd_v = v(vsup)
let fast_v = v(dmode) / vdd_v
let window = 5e-6 + (1 - fast_v) * 20e-6
let tstop = 1e-6 + 2 * window
let t_back = 1e-6 + window
echo "edge 1e-6 63" > settle.txt
echo "edge $&t_back 0" >> settle.txt
set tstop_s = "$&tstop"
set vdd_s = "$&vdd_v"
alter vsel dc = $vdd_s
alter vsel_b dc = 0
op
echo "final 63 $&v(out)" >> settle.txt
alter vsel dc = 0
alter vsel_b dc = $vdd_s
op
echo "final 0 $&v(out)" >> settle.txt
tran 2n $tstop_s 0 10n
wrdata settle.dat v(out)
.endc
.end
