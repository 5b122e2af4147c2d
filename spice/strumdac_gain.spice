.subckt strumdac_gain tap sum out mode mode_b on_b vdd vss

* rin, four 100 kohm units of two 50 kohm segments each; 400 kohm keeps the selector
* share under a quarter lsb and the resistor pole far above the 1.5 mhz crossover
xrin1a tap rin1 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrin1b rin1 rin2 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrin2a rin2 rin3 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrin2b rin3 rin4 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrin3a rin4 rin5 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrin3b rin5 rin6 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrin4a rin6 rin7 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrin4b rin7 sum vss sky130_fd_pr__res_high_po_0p35 l=44.4

* rf trim units, at the sum end where every terminal stays near vcm
* rmode sets the low-power end-point gain: each um of l adds 0.26 % and moves code 0 by
* -0.09 lsb (0.15 % and -0.05 lsb in fast mode)
xrmode sum rt vss sky130_fd_pr__res_high_po_0p35 l=11.3
* fast mode puts rpar across rmode through the switch: each um of l adds 0.015 % to the
* fast-mode gain. the switch's resistance, in series with rpar, moves the gain far less over
* the corners than it did when the switch shorted a mode unit alone
xsn sum mode rp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp sum mode_b rp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrpar rp rt vss sky130_fd_pr__res_high_po_0p35 l=31.9
* dummies take back the switch's channel charge, which would otherwise throw out by Q / Cf
* at every mode change; both sit at sum's level, so they match the switch at every corner
xdn sum mode_b sum vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdp sum mode sum vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* rf, equal to rin
xrf1a rt rf1 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrf1b rf1 rf2 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrf2a rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrf2b rf3 rf4 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrf3a rf4 rf5 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrf3b rf5 rf6 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrf4a rf6 rf7 vss sky130_fd_pr__res_high_po_0p35 l=44.4
xrf4b rf7 out vss sky130_fd_pr__res_high_po_0p35 l=44.4

* cf matches c(sum) (ota input 0.28 pf, rin end and wire 0.03 pf) to keep the feedback factor flat;
* its top plate is on sum, so the bottom plate's capacitance to the substrate lands on out
xcf sum out sky130_fd_pr__cap_mim_m3_1 w=11.5 l=11.5

* out to vss while off; 25 kohm at the slow corner, and a long gate leaks nothing into out.
* sum follows out through rf, and rin floats behind the selector's open root
xpo out on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends strumdac_gain
