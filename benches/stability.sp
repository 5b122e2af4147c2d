strumdac stability: loop gain of the amplifier in the dac network, broken at the ota output
.include spice/strumdac_string.spice
.include spice/strumdac_selector.spice
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice
.include spice/strumdac_amp.spice


vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100
vcm_src dcm 0 0.6
rcm dcm vcm 100

* select lines through 1 kohm, set per code below
vsel0 dsel0 0 0
rs0 dsel0 s0 1k
vselb0 dselb0 0 {vdd}
rsb0 dselb0 s_b0 1k
vsel1 dsel1 0 0
rs1 dsel1 s1 1k
vselb1 dselb1 0 {vdd}
rsb1 dselb1 s_b1 1k
vsel2 dsel2 0 0
rs2 dsel2 s2 1k
vselb2 dselb2 0 {vdd}
rsb2 dselb2 s_b2 1k
vsel3 dsel3 0 0
rs3 dsel3 s3 1k
vselb3 dselb3 0 {vdd}
rsb3 dselb3 s_b3 1k
vsel4 dsel4 0 0
rs4 dsel4 s4 1k
vselb4 dselb4 0 {vdd}
rsb4 dselb4 s_b4 1k
vsel5 dsel5 0 0
rs5 dsel5 s5 1k
vselb5 dselb5 0 {vdd}
rsb5 dselb5 s_b5 1k

vmode dmode 0 {fast * vdd}
rmode dmode mode 1k
vmode_b dmode_b 0 {(1 - fast) * vdd}
rmode_b dmode_b mode_b 1k

* powered up
ron vdd on 1k
ron_b 0 on_b 1k

* the dac network as in strumdac_core, with the amplifier's parts as in strumdac_amp
xstring vrefl vrefh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 on_b 0 strumdac_string
xselector t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 tap s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 s_b5 s5 on vdd 0 strumdac_selector
xgain tap sum out mode mode_b on_b vdd 0 strumdac_gain
xamp vcm sum oa vdd 0 mode mode_b on on_b vcm vcm vddi strumdac_amp
cload out 0 10p

* double injection at the ota output
vinj out oa dc 0 ac 0
iinj 0 out dc 0 ac 0

* codes 0, 32 and 63, since the amplifier's gain falls toward the ends of the range
.control
set num_threads=1
echo "" > loop.txt
op
set supply = "$&v(vsup)"
foreach code 0 32 63
  let bits = $code
  let bit = 0
  while bit < 6
    if floor(bits / 2) * 2 ne bits
      alter vsel$&bit dc = $supply
      alter vselb$&bit dc = 0
    else
      alter vsel$&bit dc = 0
      alter vselb$&bit dc = $supply
    end
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  op
  echo "range_ota$code $&v(out) 0 $&v(vddi)" >> loop.txt
  alter @vinj[acmag] = 1
  ac dec 20 10 1g
  wrdata ota{$code}_v.dat v(oa) v(out)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 1g
  wrdata ota{$code}_i.dat i(vinj)
  alter @iinj[acmag] = 0
end
.endc
.end
