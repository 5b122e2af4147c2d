strumdac string: tap INL against the end-point line, from the operating point

vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100

* powered up
ron_b 0 on_b 1k

xstring vrefl vrefh t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 on_b 0 strumdac_string

.control
set num_threads=1
op
* the line runs through the string's own ends, so the power-down switch above t64 stays out
let step = (v(t64) - v(vrefl)) / 64
let inl_lsb = 0
let inl_tap = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let inl = abs(v(t$k) - v(vrefl) - $k * step) / step
  let worse = inl gt inl_lsb
  let inl_tap = inl_tap + worse * ($k - inl_tap)
  let inl_lsb = inl_lsb + worse * (inl - inl_lsb)
end
let string_ohm = (v(t64) - v(vrefl)) / i(vrefh_src) * -1
echo "inl_lsb = $&inl_lsb"
echo "inl_tap = $&inl_tap"
echo "string_ohm = $&string_ohm"
.endc
.end
