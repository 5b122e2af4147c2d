strumdac startup: 10 us supply ramp, reset, code 42 loaded in the mode of fast with en high and trim 0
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

* supply ramps from 0 in 10 us; references and vcm are present throughout
vsup vsup 0 pwl(0 0 10u {vdd})
rsup vsup vdd 1
vrefh_src drefh 0 1.0
rrefh drefh vrefh 100
vrefl_src drefl 0 0.2
rrefl drefl vrefl 100
vcm_src dcm 0 0.6
rcm dcm vcm 100

* digital inputs follow the supply; five clock pulses after reset, load on the fourth
vramp dramp 0 pwl(0 0 10u {vdd})
vrst drst 0 pwl(0 0 12u 0 12.001u {vdd})
rrst drst rst_n 1k
vclk dclk 0 pwl(0 0 12.05u 0 12.051u {vdd} 12.10u {vdd} 12.101u 0 12.15u 0 12.151u {vdd} 12.20u {vdd} 12.201u 0 12.25u 0 12.251u {vdd} 12.30u {vdd} 12.301u 0 12.35u 0 12.351u {vdd} 12.40u {vdd} 12.401u 0 12.45u 0 12.451u {vdd} 12.50u {vdd} 12.501u 0)
rclk dclk clk 1k
vload dload 0 pwl(0 0 12.325u 0 12.326u {vdd} 12.375u {vdd} 12.376u 0)
rload dload load 1k
vfast dfast 0 pwl(0 0 10u {fast * vdd})
rfast dfast fast 1k
rcode0 0 code0 1k
rcode1 dramp code1 1k
rcode2 0 code2 1k
rcode3 dramp code3 1k
rcode4 0 code4 1k
rcode5 dramp code5 1k
ren dramp en 1k
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 0 trim4 1k
rtrim5 0 trim5 1k

xdut vdd 0 vrefh vrefl vcm out clk rst_n load fast code0 code1 code2 code3 code4 code5 en trim0 trim1 trim2 trim3 trim4 trim5 strumdac_strumdac
cload out 0 10p

* reference: the core alone at code 42 in the same mode, powered from the start
vrsup rsup_src 0 {vdd}
rrsup rsup_src rvdd 1
vrrefh drrefh 0 1.0
rrrefh drrefh rvrefh 100
vrrefl drrefl 0 0.2
rrrefl drrefl rvrefl 100
vrhigh rhigh 0 {vdd}
rrs0 0 rs0 1k
rrsb0 rhigh rs_b0 1k
rrs1 rhigh rs1 1k
rrsb1 0 rs_b1 1k
rrs2 0 rs2 1k
rrsb2 rhigh rs_b2 1k
rrs3 rhigh rs3 1k
rrsb3 0 rs_b3 1k
rrs4 0 rs4 1k
rrsb4 rhigh rs_b4 1k
rrs5 rhigh rs5 1k
rrsb5 0 rs_b5 1k
vrmode drmode 0 {fast * vdd}
rrmode drmode rmode 1k
vrmode_b drmode_b 0 {(1 - fast) * vdd}
rrmode_b drmode_b rmode_b 1k
* reference core powered up, trim code 0
vron dron 0 {vdd}
rron dron ron 1k
rron_b 0 ron_b 1k
vrtzb drtzb 0 {vdd}
xref rvrefh rvrefl vcm outref rs0 rs1 rs2 rs3 rs4 rs5 rs_b0 rs_b1 rs_b2 rs_b3 rs_b4 rs_b5 rmode rmode_b ron ron_b 0 0 0 0 0 0 drtzb drtzb drtzb drtzb drtzb drtzb 0 0 0 0 0 0 drtzb drtzb drtzb drtzb drtzb drtzb rs_b5 rs5 rvdd 0 strumdac_core
crload outref 0 10p

.control
set num_threads=1
tran 5n 60u 0 50n
wrdata startup.dat v(out) i(vsup)
meas tran expected find v(outref) at=60u
meas tran idd_ref_avg avg i(vrsup) from=50u to=60u
let idd_ref = -idd_ref_avg
echo "ramp_end 10e-6" > startup.txt
echo "expected $&expected" >> startup.txt
echo "idd_ref $&idd_ref" >> startup.txt
echo "idd_window 50e-6 60e-6" >> startup.txt
.endc
.end
