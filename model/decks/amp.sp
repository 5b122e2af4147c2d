strumdac model fit: the amplifier alone in the dac's feedback, both modes
.include @HEADER@
.include @NETLIST@
.options reltol=1e-6 vntol=1e-8 abstol=1e-13

vsup vdd 0 {vdd}
vcm vcm 0 0.6
vmode mode 0 0
vmode_b mode_b 0 {vdd}
von on 0 {vdd}
von_b on_b 0 0

* rin and rf as fitted, with an inductor that opens the feedback for ac and keeps it for dc
vin in 0 dc 0.6 ac 0 pulse(0.2 1.0 1u 1n 1n 10u 20u)
rin in sum @RIN@
rf out fb @RF_LP@
lf fb sum 1e12
cload out 0 10p
iout 0 out dc 0 ac 0
xamp vcm sum out vdd 0 mode mode_b on on_b vcm vcm vddi strumdac_amp

.control
set num_threads=1
op
set vdd_s = "$&v(vdd)"

* low-power mode
dc vin 0.15 1.05 0.005
wrdata amp_dc_0.dat v(out) v(sum)
alter vin dc = 0.6
alter vin ac = 1
ac dec 40 10 100meg
wrdata amp_ac_0.dat v(out) v(sum)
alter vin ac = 0
alter iout ac = 1
ac dec 40 10 100meg
wrdata amp_zout_0.dat v(out)
alter iout ac = 0
alter lf = 1e-9
alter vin dc = 0.2
tran 5n 21u
wrdata amp_tran_0.dat v(out)

* fast mode
alter vmode dc = $vdd_s
alter vmode_b dc = 0
alter rf = @RF_FAST@
alter vin pulse = [ 0.2 1.0 1u 1n 1n 5u 10u ]
alter lf = 1e12
dc vin 0.15 1.05 0.005
wrdata amp_dc_1.dat v(out) v(sum)
alter vin dc = 0.6
alter vin ac = 1
ac dec 40 10 100meg
wrdata amp_ac_1.dat v(out) v(sum)
alter vin ac = 0
alter iout ac = 1
ac dec 40 10 100meg
wrdata amp_zout_1.dat v(out)
alter iout ac = 0
alter lf = 1e-9
alter vin dc = 0.2
tran 5n 11u
wrdata amp_tran_1.dat v(out)
.endc
.end
