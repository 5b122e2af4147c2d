strumdac model fit: string, selector and gain network at the corner under test
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/strumdac_string.spice
.include @ROOT@/spice/strumdac_selector.spice
.options reltol=1e-6 vntol=1e-8 abstol=1e-13

vsup vdd 0 {vdd}

* string between ideal references
vrefh vrefh 0 1.0
vrefl vrefl 0 0.2
von on 0 {vdd}
von_b on_b 0 0
xstring vrefl vrefh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 on_b 0 strumdac_string

* selector between ideal taps, with a small-signal probe on its output
vi1 i1 0 0.2125
vi2 i2 0 0.2250
vi3 i3 0 0.2375
vi4 i4 0 0.2500
vi5 i5 0 0.2625
vi6 i6 0 0.2750
vi7 i7 0 0.2875
vi8 i8 0 0.3000
vi9 i9 0 0.3125
vi10 i10 0 0.3250
vi11 i11 0 0.3375
vi12 i12 0 0.3500
vi13 i13 0 0.3625
vi14 i14 0 0.3750
vi15 i15 0 0.3875
vi16 i16 0 0.4000
vi17 i17 0 0.4125
vi18 i18 0 0.4250
vi19 i19 0 0.4375
vi20 i20 0 0.4500
vi21 i21 0 0.4625
vi22 i22 0 0.4750
vi23 i23 0 0.4875
vi24 i24 0 0.5000
vi25 i25 0 0.5125
vi26 i26 0 0.5250
vi27 i27 0 0.5375
vi28 i28 0 0.5500
vi29 i29 0 0.5625
vi30 i30 0 0.5750
vi31 i31 0 0.5875
vi32 i32 0 0.6000
vi33 i33 0 0.6125
vi34 i34 0 0.6250
vi35 i35 0 0.6375
vi36 i36 0 0.6500
vi37 i37 0 0.6625
vi38 i38 0 0.6750
vi39 i39 0 0.6875
vi40 i40 0 0.7000
vi41 i41 0 0.7125
vi42 i42 0 0.7250
vi43 i43 0 0.7375
vi44 i44 0 0.7500
vi45 i45 0 0.7625
vi46 i46 0 0.7750
vi47 i47 0 0.7875
vi48 i48 0 0.8000
vi49 i49 0 0.8125
vi50 i50 0 0.8250
vi51 i51 0 0.8375
vi52 i52 0 0.8500
vi53 i53 0 0.8625
vi54 i54 0 0.8750
vi55 i55 0 0.8875
vi56 i56 0 0.9000
vi57 i57 0 0.9125
vi58 i58 0 0.9250
vi59 i59 0 0.9375
vi60 i60 0 0.9500
vi61 i61 0 0.9625
vi62 i62 0 0.9750
vi63 i63 0 0.9875
vi64 i64 0 1.0000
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
xselector i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31 i32 i33 i34 i35 i36 i37 i38 i39 i40 i41 i42 i43 i44 i45 i46 i47 i48 i49 i50 i51 i52 i53 i54 i55 i56 i57 i58 i59 i60 i61 i62 i63 i64 tap s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 s_b5 s5 on vdd 0 strumdac_selector
iprobe 0 tap dc 0 ac 1

* gain network with its three nodes driven
vmode mode 0 0
vmode_b mode_b 0 {vdd}
vg_tap g_tap 0 1.0
vg_sum g_sum 0 dc 0.6 ac 0
vg_out g_out 0 0.2
xgain g_tap g_sum g_out mode mode_b on_b vdd 0 strumdac_gain

.control
set num_threads=1
set numdgt=12
echo "# blocks" > blocks.txt

op
set vdd_s = "$&v(vdd)"
echo "string $&i(vrefh) $&i(vrefl)" >> blocks.txt
echo "tap 1 $&v(t1)" >> blocks.txt
echo "tap 2 $&v(t2)" >> blocks.txt
echo "tap 3 $&v(t3)" >> blocks.txt
echo "tap 4 $&v(t4)" >> blocks.txt
echo "tap 5 $&v(t5)" >> blocks.txt
echo "tap 6 $&v(t6)" >> blocks.txt
echo "tap 7 $&v(t7)" >> blocks.txt
echo "tap 8 $&v(t8)" >> blocks.txt
echo "tap 9 $&v(t9)" >> blocks.txt
echo "tap 10 $&v(t10)" >> blocks.txt
echo "tap 11 $&v(t11)" >> blocks.txt
echo "tap 12 $&v(t12)" >> blocks.txt
echo "tap 13 $&v(t13)" >> blocks.txt
echo "tap 14 $&v(t14)" >> blocks.txt
echo "tap 15 $&v(t15)" >> blocks.txt
echo "tap 16 $&v(t16)" >> blocks.txt
echo "tap 17 $&v(t17)" >> blocks.txt
echo "tap 18 $&v(t18)" >> blocks.txt
echo "tap 19 $&v(t19)" >> blocks.txt
echo "tap 20 $&v(t20)" >> blocks.txt
echo "tap 21 $&v(t21)" >> blocks.txt
echo "tap 22 $&v(t22)" >> blocks.txt
echo "tap 23 $&v(t23)" >> blocks.txt
echo "tap 24 $&v(t24)" >> blocks.txt
echo "tap 25 $&v(t25)" >> blocks.txt
echo "tap 26 $&v(t26)" >> blocks.txt
echo "tap 27 $&v(t27)" >> blocks.txt
echo "tap 28 $&v(t28)" >> blocks.txt
echo "tap 29 $&v(t29)" >> blocks.txt
echo "tap 30 $&v(t30)" >> blocks.txt
echo "tap 31 $&v(t31)" >> blocks.txt
echo "tap 32 $&v(t32)" >> blocks.txt
echo "tap 33 $&v(t33)" >> blocks.txt
echo "tap 34 $&v(t34)" >> blocks.txt
echo "tap 35 $&v(t35)" >> blocks.txt
echo "tap 36 $&v(t36)" >> blocks.txt
echo "tap 37 $&v(t37)" >> blocks.txt
echo "tap 38 $&v(t38)" >> blocks.txt
echo "tap 39 $&v(t39)" >> blocks.txt
echo "tap 40 $&v(t40)" >> blocks.txt
echo "tap 41 $&v(t41)" >> blocks.txt
echo "tap 42 $&v(t42)" >> blocks.txt
echo "tap 43 $&v(t43)" >> blocks.txt
echo "tap 44 $&v(t44)" >> blocks.txt
echo "tap 45 $&v(t45)" >> blocks.txt
echo "tap 46 $&v(t46)" >> blocks.txt
echo "tap 47 $&v(t47)" >> blocks.txt
echo "tap 48 $&v(t48)" >> blocks.txt
echo "tap 49 $&v(t49)" >> blocks.txt
echo "tap 50 $&v(t50)" >> blocks.txt
echo "tap 51 $&v(t51)" >> blocks.txt
echo "tap 52 $&v(t52)" >> blocks.txt
echo "tap 53 $&v(t53)" >> blocks.txt
echo "tap 54 $&v(t54)" >> blocks.txt
echo "tap 55 $&v(t55)" >> blocks.txt
echo "tap 56 $&v(t56)" >> blocks.txt
echo "tap 57 $&v(t57)" >> blocks.txt
echo "tap 58 $&v(t58)" >> blocks.txt
echo "tap 59 $&v(t59)" >> blocks.txt
echo "tap 60 $&v(t60)" >> blocks.txt
echo "tap 61 $&v(t61)" >> blocks.txt
echo "tap 62 $&v(t62)" >> blocks.txt
echo "tap 63 $&v(t63)" >> blocks.txt

foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter vcode dc = $c
  op
  set vtap = "$&v(tap)"
  ac lin 1 1 1
  let rpath = mag(v(tap))
  echo "path $c $vtap $&rpath" >> blocks.txt
end

alter iprobe ac = 0
alter vg_sum ac = 1
foreach mode 0 1
  let mode_v = $mode * $vdd_s
  let mode_b_v = (1 - $mode) * $vdd_s
  alter vmode dc = $&mode_v
  alter vmode_b dc = $&mode_b_v
  foreach level 0.2 0.4 0.8 1.0
    alter vg_tap dc = $level
    let out_v = 1.2 - $level
    alter vg_out dc = $&out_v
    op
    echo "gain $mode $level $&v(g_sum) $&i(vg_tap) $&i(vg_out)" >> blocks.txt
  end
  ac lin 1 1meg 1meg
  let y_sum = imag(i(vg_sum))
  let y_out = imag(i(vg_out))
  let y_tap = imag(i(vg_tap))
  echo "cap $mode 1e6 $&y_sum $&y_out $&y_tap" >> blocks.txt
end
.endc
.end
