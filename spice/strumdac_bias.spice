.subckt strumdac_bias vdd vss vcm vddi vbn vbp mode mode_b on on_b an_out ap_out ar_out drive mode_d_b
* the loop amplifiers' outputs are ports apart from the nets that they drive, so that a bench
* can break each loop there; strumdac_amp joins an_out to vbn, ap_out to vbp and ar_out to drive

* tail bias
* resistor-fed diodes, so every amplifier has current as soon as vdd rises
XMB vb vb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.4 Mohm sets 0.42 uA in the diode and every tail at 1.2 V
XRB vb vb_low vss sky130_fd_pr__res_high_po_0p35 L=1500
* a few kohm against 1.4 mohm
XSB vb_low on vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the nmos-input amplifiers' tails
XMBN vbt vbt vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBN vbt_high vbt vss sky130_fd_pr__res_high_po_0p35 L=1500
XSBN vbt_high on_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail loop AR
* W 40 keeps the gate above 0.35 V at 1.2 V with the fast corner's load
XMPASS vddi drive vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
* standard vt, so that it leaks nothing into drive while the macro runs
XPD drive on vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the pass device still leaks 0.2 uA at the fast corner while off, which would hold vddi
* 90 mv above vbp through the divider; this gate takes it to vss instead
XPV vddi on_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nmos input, so the output reaches the gate's level at 1.32 V and light load
XAR sense_rail vcm ar_out vbt vdd vss strumdac_biasamp_n
* the gate is the dominant pole, far below the vddi pole; tied to vdd to hold the gate-source voltage
XCG drive vdd sky130_fd_pr__cap_mim_m3_1 W=30 L=33
* pulls the pass gate down as the fast-only units join, since the loop alone answers that
* step only after a microsecond; an nmos gate, so the kick shrinks at 1.2 V where the gate sits lower.
* two halves of the gate, one with each step of the mode change; 4.5 um long, so that both fit in row m
XMFF mode_b drive mode_b vss sky130_fd_pr__nfet_01v8 W=5 L=4.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFD mode_d_b drive mode_d_b vss sky130_fd_pr__nfet_01v8 W=5 L=4.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 11 over 12 units of 100 kohm sets vddi to 23/12 of vcm with 0.5 uA
XRR1 vddi rr1 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR2 rr1 rr2 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR3 rr2 rr3 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR4 rr3 rr4 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR5 rr4 rr5 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR6 rr5 rr6 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR7 rr6 rr7 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR8 rr7 rr8 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR9 rr8 rr9 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR10 rr9 rr10 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR11 rr10 sense_rail vss sky130_fd_pr__res_high_po_0p35 L=107
XRR12 sense_rail rr12 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR13 rr12 rr13 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR14 rr13 rr14 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR15 rr14 rr15 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR16 rr15 rr16 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR17 rr16 rr17 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR18 rr17 rr18 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR19 rr18 rr19 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR20 rr19 rr20 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR21 rr20 rr21 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR22 rr21 rr22 vss sky130_fd_pr__res_high_po_0p35 L=107
XRR23 rr22 vss vss sky130_fd_pr__res_high_po_0p35 L=107
* 10 pF carries the load's steps; the gate capacitor, not this one, sets the loop's dominant pole
XCR1 vddi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=166

* nmos well loop AN
XQ vcm qrep vddi vss vbp vbn strumdac_inv
XAN qrep vcm an_out vb vdd vss strumdac_biasamp
* 22 pF makes vbn the dominant pole, a third of the replica output pole at the slow corner
XCN1 vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=125
XCN2 vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=125
XCN3 vbn vss sky130_fd_pr__cap_mim_m3_1 W=30 L=125
* empties 22 pf within a microsecond; long, so it leaks nothing at 0.3 V while the macro runs
XPN vbn on_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos replica
* replica units match the cell pmos
* the drain switches are pmos because an nmos with its source at 0.69 V starves the replica
XMP1 sense vcm vddi vbp sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP2 drain2 vcm vddi vbp sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMP3 drain3 vcm vddi vbp sky130_fd_pr__pfet_01v8_lvt W=2.5 L=2.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS2 sense mode_b drain2 vddi sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 sense mode_b drain3 vddi sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set resistor legs
* each leg is 3 units of 240 kohm from vddi and 2 to vss, 0.46 V behind 290 kohm
* the offset holds the drain near 0.69 V while doubling the current moves it only 0.23 V
* one leg per replica unit keeps the current per unit alike in both modes
XRA1 vddi ra1 vss sky130_fd_pr__res_high_po_0p35 L=258
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po_0p35 L=258
XRA3 ra2 sense vss sky130_fd_pr__res_high_po_0p35 L=258
XRA4 sense ra4 vss sky130_fd_pr__res_high_po_0p35 L=258
XRA5 ra4 vss vss sky130_fd_pr__res_high_po_0p35 L=258

* legs switched in for fast mode
XMT2 top2 mode_b vddi vddi sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB1 top2 rb1 vss sky130_fd_pr__res_high_po_0p35 L=258
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 L=258
XRB3 rb2 sense vss sky130_fd_pr__res_high_po_0p35 L=258
XRB4 sense rb4 vss sky130_fd_pr__res_high_po_0p35 L=258
XRB5 rb4 bottom2 vss sky130_fd_pr__res_high_po_0p35 L=258
XMB2 bottom2 mode vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMT3 top3 mode_b vddi vddi sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRC1 top3 rc1 vss sky130_fd_pr__res_high_po_0p35 L=258
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po_0p35 L=258
XRC3 rc2 sense vss sky130_fd_pr__res_high_po_0p35 L=258
XRC4 sense rc4 vss sky130_fd_pr__res_high_po_0p35 L=258
XRC5 rc4 bottom3 vss sky130_fd_pr__res_high_po_0p35 L=258
XMB3 bottom3 mode vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos well loop AP
* nmos input and a wide mirror, so vbp can rise above vddi where the pmos is strong
XAP sense tap_well ap_out vbt vdd vss strumdac_wellamp_n
* feedback of 3/4 gives vbp a gain of only 4/3 over the replica drain
* 7.4 Mohm in all, so the divider takes 0.12 uA of the 0.42 uA tail
XRF1 ap_out tap_well vss sky130_fd_pr__res_high_po_0p35 L=2000
XRF2 tap_well rf2 vss sky130_fd_pr__res_high_po_0p35 L=2000
XRF3 rf2 rf3 vss sky130_fd_pr__res_high_po_0p35 L=2000
XRF4 rf3 vss vss sky130_fd_pr__res_high_po_0p35 L=2000
* 4 pF holds vbp against coupling from the cells
XCP vbp vss sky130_fd_pr__cap_mim_m3_1 W=30 L=66

.ends strumdac_bias
