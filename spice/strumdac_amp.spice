.subckt strumdac_amp vcm sum out vdd vss mode mode_b on on_b vtrim vddi
xbias vdd vss vcm vddi vbn vbp mode mode_b on on_b vbn vbp drive drive strumdac_bias

* inp sits behind an impedance like that of sum, so that a mode change kicks both inputs
* alike and the common-mode feedforward takes it out; it carries no dc current
xrp vtrim inp vss sky130_fd_pr__res_high_po_0p35 l=400
xcp inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=16.7

xota inp sum out vdd vddi vss vbn vbp mode mode_b strumdac_ota
.ends strumdac_amp
