* jc_guardring_ntap_w20h10_r0p5, written by jelcal.spice from cells.toml
.subckt jc_guardring_ntap_w20h10_r0p5 vdd
.ends jc_guardring_ntap_w20h10_r0p5
