.subckt strumdac_amp vcm sum out vdd vss mode mode_b on on_b vtrim inpf vddi
xbias vdd vss vcm vddi vbn vbp mode mode_b on on_b vbn vbp drive drive mode_d_b strumdac_bias

* inp sits behind an impedance like that of sum, so that a mode change kicks both inputs
* alike and the common-mode feedforward takes it out; it carries no dc current
* inpf, the fast-only pair's own trim node, is fed through 360 kohm in strumdac_trim_fast.
* 2 pF from inp to inpf joins the two for the kicks at a mode change, since a kick on inpf
* alone leaves the low-power pair unbalanced, and holds their dc difference; 0.5 pF each to
* vss keeps the pair near the single 1 pF node that sum's impedance was matched to
xrp vtrim inp vss sky130_fd_pr__res_high_po_0p35 l=400
xcp inp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=8.35
xcpf inpf vss sky130_fd_pr__cap_mim_m3_1 w=30 l=8.35
xcx inp inpf sky130_fd_pr__cap_mim_m3_1 w=30 l=33.4

xota inp inpf sum out vdd vddi vss vbn vbp mode mode_b mode_d_b strumdac_ota
.ends strumdac_amp
