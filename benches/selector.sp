strumdac selector: path resistance against tap voltage for every code
.include spice/strumdac_selector.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
ron vdd on 1k

* ideal taps, so that the path alone is measured
vt1 t1 0 0.2125
vt2 t2 0 0.2250
vt3 t3 0 0.2375
vt4 t4 0 0.2500
vt5 t5 0 0.2625
vt6 t6 0 0.2750
vt7 t7 0 0.2875
vt8 t8 0 0.3000
vt9 t9 0 0.3125
vt10 t10 0 0.3250
vt11 t11 0 0.3375
vt12 t12 0 0.3500
vt13 t13 0 0.3625
vt14 t14 0 0.3750
vt15 t15 0 0.3875
vt16 t16 0 0.4000
vt17 t17 0 0.4125
vt18 t18 0 0.4250
vt19 t19 0 0.4375
vt20 t20 0 0.4500
vt21 t21 0 0.4625
vt22 t22 0 0.4750
vt23 t23 0 0.4875
vt24 t24 0 0.5000
vt25 t25 0 0.5125
vt26 t26 0 0.5250
vt27 t27 0 0.5375
vt28 t28 0 0.5500
vt29 t29 0 0.5625
vt30 t30 0 0.5750
vt31 t31 0 0.5875
vt32 t32 0 0.6000
vt33 t33 0 0.6125
vt34 t34 0 0.6250
vt35 t35 0 0.6375
vt36 t36 0 0.6500
vt37 t37 0 0.6625
vt38 t38 0 0.6750
vt39 t39 0 0.6875
vt40 t40 0 0.7000
vt41 t41 0 0.7125
vt42 t42 0 0.7250
vt43 t43 0 0.7375
vt44 t44 0 0.7500
vt45 t45 0 0.7625
vt46 t46 0 0.7750
vt47 t47 0 0.7875
vt48 t48 0 0.8000
vt49 t49 0 0.8125
vt50 t50 0 0.8250
vt51 t51 0 0.8375
vt52 t52 0 0.8500
vt53 t53 0 0.8625
vt54 t54 0 0.8750
vt55 t55 0 0.8875
vt56 t56 0 0.9000
vt57 t57 0 0.9125
vt58 t58 0 0.9250
vt59 t59 0 0.9375
vt60 t60 0 0.9500
vt61 t61 0 0.9625
vt62 t62 0 0.9750
vt63 t63 0 0.9875
vt64 t64 0 1.0000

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

xselector t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 tap s0 s1 s2 s3 s4 s5 s_b0 s_b1 s_b2 s_b3 s_b4 s_b5 s_b5 s5 on vdd 0 strumdac_selector

* small-signal probe current into the tap output
iprobe 0 tap dc 0 ac 1

.control
set num_threads=1
echo "# selector" > selector.txt
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alter vcode dc = $c
  op
  set vtap = "$&v(tap)"
  ac lin 1 1 1
  let rpath = mag(v(tap))
  echo "path $c $vtap $&rpath" >> selector.txt
end
.endc
.end
