strumdac powerdown: supply, reference and well levels after the load that turns the macro off
.include build/ctrl/strumdac_ctrl.spice
.include spice/strumdac_string.spice
.include spice/strumdac_selector.spice
.include spice/strumdac_gain.spice
.include spice/strumdac_ota.spice
.include spice/strumdac_bias.spice
.include spice/strumdac_amp.spice
.include spice/strumdac_trim.spice
.include spice/strumdac_trim_fast.spice
.include spice/strumdac_core.spice
.include spice/strumdac_strumdac.spice
* gear, since trapezoidal integration rings on the 1 ohm supply once every node is still
.options reltol=1e-4 abstol=1e-14 method=gear
.param code=32 fast=1

vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100
vcm_src dcm 0 0.6
rcm dcm vcm 100

* code and mode held on the pins, trim 0
vhigh dhigh 0 {vdd}
rcode0 dcode0 code0 1k
vcode0 dcode0 0 {vdd * (floor(code / 1) - 2 * floor(code / 2))}
rcode1 dcode1 code1 1k
vcode1 dcode1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
rcode2 dcode2 code2 1k
vcode2 dcode2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
rcode3 dcode3 code3 1k
vcode3 dcode3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
rcode4 dcode4 code4 1k
vcode4 dcode4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
rcode5 dcode5 code5 1k
vcode5 dcode5 0 {vdd * (floor(code / 32) - 2 * floor(code / 64))}
rfast dfast fast 1k
vfast dfast 0 {fast * vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 0 trim5 1k

* reset, a load with en high at 0.5 us, a load with en low at 12 us; clk stops after each
* load, as it must while the macro is off (a running clock draws its own current)
vrst drst 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst drst rst_n 1k
vclk dclk 0 pwl(0 0 0.499u 0 0.500u {vdd} 0.550u {vdd} 0.551u 0 11.999u 0 12.000u {vdd} 12.050u {vdd} 12.051u 0)
rclk dclk clk 1k
vload dload 0 pwl(0 0 0.450u 0 0.451u {vdd} 0.525u {vdd} 0.526u 0 11.950u 0 11.951u {vdd} 12.025u {vdd} 12.026u 0)
rload dload load 1k
ven den 0 pwl(0 {vdd} 11.9u {vdd} 11.901u 0)
ren den en 1k

xdut vdd 0 vrefh vrefl vcm out clk rst_n load fast code0 code1 code2 code3 code4 code5 en trim0 trim1 trim2 trim3 trim4 trim5 strumdac_strumdac
cload out 0 10p

.control
set num_threads=1
* supply, reference pins, out, and each well beside the nodes that it could forward-bias
save i(vsup) i(vrefh_src) i(vrefl_src) v(out) v(xdut.xcore.vddi) v(xdut.xcore.xamp.vbn) v(xdut.xcore.xamp.vbp) v(xdut.xcore.xselector.vsn) v(xdut.xcore.xselector.vsp) v(xdut.xcore.t64) v(xdut.xcore.tap) v(vrefl) v(xdut.xcore.sum)
tran 50n 212u 0 2u
wrdata powerdown.dat i(vsup) i(vrefh_src) i(vrefl_src) v(out) v(xdut.xcore.vddi) v(xdut.xcore.xamp.vbn) v(xdut.xcore.xamp.vbp) v(xdut.xcore.xselector.vsn) v(xdut.xcore.xselector.vsp) v(xdut.xcore.t64) v(xdut.xcore.tap) v(vrefl) v(xdut.xcore.sum)
echo "edge 12e-6" > powerdown.txt
echo "window 162e-6 212e-6" >> powerdown.txt
.endc
.end
