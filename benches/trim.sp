strumdac trim: amplifier in its gain network with the tap at vcm, inp fed from the trim block
.include @HEADER@
.include @NETLIST@
.options reltol=1e-6 vntol=1e-8 abstol=1e-13

vsup vsup 0 @VDD@
rsup vsup vdd 1
vcm_src dcm 0 0.6
rcm dcm vcm 100
vtap_src dtap 0 0.6
rtap dtap tap 8k

* mode and power-down lines; the trim's own pair lets the bench switch the string alone
vmode mode 0 @MODE@
vmode_b mode_b 0 @MODE_B@
von on 0 @VDD@
von_b on_b 0 0
vtrim_on trim_on 0 @VDD@
vtrim_on_b trim_on_b 0 0

* both blocks' register lines at code 0, changed by alter during the search
vtr0 tr0 0 0
vtr1 tr1 0 0
vtr2 tr2 0 0
vtr3 tr3 0 0
vtr4 tr4 0 0
vtr5 tr5 0 0
vtr_b0 tr_b0 0 @VDD@
vtr_b1 tr_b1 0 @VDD@
vtr_b2 tr_b2 0 @VDD@
vtr_b3 tr_b3 0 @VDD@
vtr_b4 tr_b4 0 @VDD@
vtr_b5 tr_b5 0 @VDD@
vtrf0 trf0 0 0
vtrf1 trf1 0 0
vtrf2 trf2 0 0
vtrf3 trf3 0 0
vtrf4 trf4 0 0
vtrf5 trf5 0 0
vtrf_b0 trf_b0 0 @VDD@
vtrf_b1 trf_b1 0 @VDD@
vtrf_b2 trf_b2 0 @VDD@
vtrf_b3 trf_b3 0 @VDD@
vtrf_b4 trf_b4 0 @VDD@
vtrf_b5 trf_b5 0 @VDD@

xgain tap sum out mode mode_b on_b vdd 0 strumdac_gain
xamp vcm sum out vdd 0 mode mode_b on on_b vtrim vtrimf vddi strumdac_amp
xtrim vddi vcm vtrim trim_on trim_on_b tr0 tr1 tr2 tr3 tr4 tr5 tr_b0 tr_b1 tr_b2 tr_b3 tr_b4 tr_b5 vdd 0 strumdac_trim
xtrimf vddi vcm vtrimf trim_on trim_on_b trf0 trf1 trf2 trf3 trf4 trf5 trf_b0 trf_b1 trf_b2 trf_b3 trf_b4 trf_b5 vdd 0 strumdac_trim_fast
cload out 0 10p

.control
set num_threads=1
.endc
.end
