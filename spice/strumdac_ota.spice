.subckt strumdac_ota inp inpf inn out vdd vddi vss vbn vbp mode mode_b mode_d_b

* fast-mode rails
* one switch pair per output node, because a shared floating rail leaks between o1, o2 and out in low-power mode
* widths keep the drop under 5 mV at the group current (two units on o1 and on o2, four on each output rail)
xsp1 vddf1 mode_d_b vddi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn1 vssf1 mode_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 vddf2 mode_d_b vddi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn2 vssf2 mode_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspo vddfo mode_b vddi vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsno vssfo mode vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspd vddfd mode_d_b vddi vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsnd vssfd mode_d vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* delayed mode
* half the fast-only output units and the input groups join some 0.4 us after the rest, so each
* rail kick on o1 is half as large and the loop recovers from the first before the second comes.
* a sharp delayed edge, because a rail that joins slowly leaves its units fighting the others for
* as long as it takes
* starved inverter and 1 pF set the delay; a poly resistor would bring mds into the channel beside o1 and inp
xmsn mds mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsp mds mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcms mds vss sky130_fd_pr__cap_mim_m3_1 w=30 l=16.7
* long channels limit the current through this inverter while mds passes its threshold
xmdn mode_d mds vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp mode_d mds vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives the pmos switches and half of the pass gate's feedforward within a few ns
xmen mode_d_b mode_d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmep mode_d_b mode_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input inverters
* four units a side for first-stage gain and offset, half of them fast only
xi1a inp o1 vddi vss vbp vbn strumdac_inv
xi1b inp o1 vddi vss vbp vbn strumdac_inv
xi1c inpf o1 vddf1 vssf1 vbp vbn strumdac_inv
xi1d inpf o1 vddf1 vssf1 vbp vbn strumdac_inv
xi2a inn o2 vddi vss vbp vbn strumdac_inv
xi2b inn o2 vddi vss vbp vbn strumdac_inv
xi2c inn o2 vddf2 vssf2 vbp vbn strumdac_inv
xi2d inn o2 vddf2 vssf2 vbp vbn strumdac_inv

* common-mode sense
* single units give c a common-mode gain of two and add one gate to inn
xi3 inp c vddi vss vbp vbn strumdac_inv
xi4 inn c vddi vss vbp vbn strumdac_inv
xi5 c c vddi vss vbp vbn strumdac_inv

* common-mode cancel
* half the input units a side, since c carries twice the common mode
xi6a c o1 vddi vss vbp vbn strumdac_inv
xi6b c o1 vddf1 vssf1 vbp vbn strumdac_inv
xi7a c o2 vddi vss vbp vbn strumdac_inv
xi7b c o2 vddf2 vssf2 vbp vbn strumdac_inv

* diode loads
xd1 o1 o1 vddi vss vbp vbn strumdac_inv
xd2 o2 o2 vddi vss vbp vbn strumdac_inv

* cross-coupled pair
* equal to the diodes, so the units cancel in differential mode at every corner
xx1 o2 o1 vddi vss vbp vbn strumdac_inv
xx2 o1 o2 vddi vss vbp vbn strumdac_inv

* differential load
* 800 kohm adds 0.17 of a unit gm to each side, which puts the pair at 0.85 of the diode load
* and sets the first-stage gain without a latch in mismatch
xrd o1 o2 vss sky130_fd_pr__res_high_po_0p35 l=800

* output inverter
* sixteen units keep the output pole near crossover with 10 pF; eight stay on in low-power
* mode, so that the loop gain at codes 0 and 63 moves the output by under half an lsb
* when the mode changes
xo1 o1 out vddi vss vbp vbn strumdac_inv
xo2 o1 out vddi vss vbp vbn strumdac_inv
xo3 o1 out vddi vss vbp vbn strumdac_inv
xo4 o1 out vddi vss vbp vbn strumdac_inv
xo5 o1 out vddi vss vbp vbn strumdac_inv
xo6 o1 out vddi vss vbp vbn strumdac_inv
xo7 o1 out vddi vss vbp vbn strumdac_inv
xo8 o1 out vddi vss vbp vbn strumdac_inv
xo9 o1 out vddfo vssfo vbp vbn strumdac_inv
xo10 o1 out vddfo vssfo vbp vbn strumdac_inv
xo11 o1 out vddfo vssfo vbp vbn strumdac_inv
xo12 o1 out vddfo vssfo vbp vbn strumdac_inv
xo13 o1 out vddfd vssfd vbp vbn strumdac_inv
xo14 o1 out vddfd vssfd vbp vbn strumdac_inv
xo15 o1 out vddfd vssfd vbp vbn strumdac_inv
xo16 o1 out vddfd vssfd vbp vbn strumdac_inv

* miller compensation
* 3 pF holds crossover near 0.65 MHz in low-power mode and 1.2 MHz in fast mode, below the
* internal poles of the larger units, with the drawn wiring
* bottom plate on out, since its parasitic on comp would move the zero
* 31 kohm places the zero for phase margin in both modes
xcc comp out sky130_fd_pr__cap_mim_m3_1 w=30 l=50
xrz comp o1 vss sky130_fd_pr__res_high_po_0p35 l=30

.ends
