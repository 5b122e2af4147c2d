strumdac trim settling: both blocks alone with their outputs open, a code step from 0 to -32
.options reltol=1e-5

vsup vdd 0 {vdd}
* vddi as the rail loop holds it, 23/12 of vcm
vrail vddi 0 1.15
vcm_src dcm 0 0.6
rcm dcm vcm 100

* the step moves every register line, so both trees switch
von on 0 {vdd}
von_b on_b 0 0
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 0
vtr4 tr4 0 0
vtr5 tr5 0 pwl(0 0 1u 0 1.001u {vdd})
vtr_b0 tr_b0 0 {vdd}
vtr_b1 tr_b1 0 {vdd}
vtr_b2 tr_b2 0 {vdd}
vtr_b3 tr_b3 0 {vdd}
vtr_b4 tr_b4 0 {vdd}
vtr_b5 tr_b5 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)

xtrim vddi vcm vtrim on on_b tr0 tr1 tr2 tr3 tr4 tr5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 vdd 0 strumdac_trim
xtrimf vddi vcm vtrimf on on_b tr0 tr1 tr2 tr3 tr4 tr5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 vdd 0 strumdac_trim_fast

.control
set num_threads=1
tran 0.5n 4u
let trim = v(vtrim) - v(vcm)
meas tran final find trim at=4u
let error = abs(trim - final)
meas tran last_out when error=1e-4 fall=last
let trim_fast = v(vtrimf) - v(vcm)
meas tran final_fast find trim_fast at=4u
let error_fast = abs(trim_fast - final_fast)
meas tran last_out_fast when error_fast=1e-4 fall=last
let settle_lp_us = (last_out - 1u) * 1e6
let settle_fast_us = (last_out_fast - 1u) * 1e6
echo "settle_us = $&settle_lp_us"
echo "settle_fast_us = $&settle_fast_us"
.endc
.end
