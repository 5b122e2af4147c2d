.subckt strumdac_gain tap sum out mode mode_b vdd vss

* rin, four 100 kohm units; 400 kohm keeps the selector share under a quarter lsb
* and the resistor pole (about 50 ff end to end) far above the 1.5 mhz crossover
xrin1 tap rin1 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xrin2 rin1 rin2 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xrin3 rin2 rin3 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xrin4 rin3 sum vss sky130_fd_pr__res_high_po w=0.35 l=99.5

* rf, equal to rin for a gain of -1
* the loop gain at the ends of the range is higher in fast mode, so fast mode shorts a
* trim unit; it sits at the sum end, where the gate's resistance does not move with the code
* 6.4 kohm, 1.5 % of rf, evens the end-point outputs of the two modes
xrt sum rt vss sky130_fd_pr__res_high_po w=0.35 l=6
xsn sum mode rt vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp sum mode_b rt vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* dummies take back the switch's channel charge, which would otherwise throw out by Q / Cf
* at every mode change; both sit at sum's level, so they match the switch at every corner
xdn sum mode_b sum vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp sum mode sum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrf1 rt rf1 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=99.5
* 16 kohm more: the string and selector source resistance, the reference-pin drops and the
* amplifier's gain near the rails take 2.5 to 4.5 % off the end-point lsb, and this gives most of it back
xrf5 rf4 out vss sky130_fd_pr__res_high_po w=0.35 l=15.1

* cf matches c(sum) (ota input 0.28 pf, rin end and wire 0.03 pf) to keep the feedback factor flat
xcf out sum sky130_fd_pr__cap_mim_m3_1 w=12.3 l=12.3

* wire load estimate
cw_tap tap vss 8f
cw_sum sum vss 4f
cw_out out vss 15f
.ends strumdac_gain
