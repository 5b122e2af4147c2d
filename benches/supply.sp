strumdac supply: idle current from vdd with clk at 50 mhz and load low, after the load that wakes the macro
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

vsup vsup 0 {vdd}
rsup vsup vdd 1
vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100
vcm_src dcm 0 0.6
rcm dcm vcm 100

* one load at 100 ns in the mode of fast, code 42, en high, trim 0
* one clock edge takes the load; the macro then settles with clk still, and clk runs at
* 50 mhz over the last microsecond, where the current is averaged. The two sources add.
vclk_load dclk dclk_run pwl(0 0 99n 0 100n {vdd} 110n {vdd} 111n 0)
vclk_run dclk_run 0 pulse(0 {vdd} 45u 1n 1n 9n 20n)
rclk dclk clk 1k
vrst drst 0 pwl(0 0 50n 0 51n {vdd})
rrst drst rst_n 1k
vload dload 0 pwl(0 0 60n 0 61n {vdd} 120n {vdd} 121n 0)
rload dload load 1k
vhigh dhigh 0 {vdd}
vfast dfast 0 {fast * vdd}
rfast dfast fast 1k
rcode0 0 code0 1k
rcode1 dhigh code1 1k
rcode2 0 code2 1k
rcode3 dhigh code3 1k
rcode4 0 code4 1k
rcode5 dhigh code5 1k
ren dhigh en 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 0 trim5 1k

xdut vdd 0 vrefh vrefl vcm out clk rst_n load fast code0 code1 code2 code3 code4 code5 en trim0 trim1 trim2 trim3 trim4 trim5 strumdac_strumdac
cload out 0 10p

.control
set num_threads=1
tran 1n 46u 0 100n
meas tran idd_avg avg i(vsup) from=45.2u to=46u
meas tran out_end find v(out) at=45.99u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"
echo "out_v = $&out_end"
.endc
.end
