.subckt strumdac_amp vcm sum out vdd vss mode mode_b
xbias vdd vss vcm vddi vbn vbp mode mode_b vbn vbp drive drive strumdac_bias
xota vcm sum out vdd vddi vss vbn vbp mode mode_b strumdac_ota
.ends strumdac_amp
