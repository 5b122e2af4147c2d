strumdac wake: output after the load that turns the macro on, from reset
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
.options reltol=1e-4
.param code=63 fast=0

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

* reset leaves the macro off; the load at 2 us takes en high with the code and mode
vrst drst 0 pwl(0 0 0.2u 0 0.201u {vdd})
rrst drst rst_n 1k
vclk dclk 0 pwl(0 0 1.999u 0 2.000u {vdd} 2.050u {vdd} 2.051u 0)
rclk dclk clk 1k
vload dload 0 pwl(0 0 1.950u 0 1.951u {vdd} 2.025u {vdd} 2.026u 0)
rload dload load 1k
ren dhigh en 1k

xdut vdd 0 vrefh vrefl vcm out clk rst_n load fast code0 code1 code2 code3 code4 code5 en trim0 trim1 trim2 trim3 trim4 trim5 strumdac_strumdac
cload out 0 10p

* the ideal output at the code, for the state check
bexpected expected 0 v = {0.2 + code * 0.0125}

.control
set num_threads=1
save v(out) v(expected)
tran 20n 30u 0 50n
wrdata wake.dat v(out)
meas tran expected_v find v(expected) at=1u
echo "edge 2e-6" > wake.txt
echo "expected $&expected_v" >> wake.txt
.endc
.end
