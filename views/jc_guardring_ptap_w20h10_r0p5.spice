* jc_guardring_ptap_w20h10_r0p5, written by jelcal.spice from cells.toml
.subckt jc_guardring_ptap_w20h10_r0p5 vss
.ends jc_guardring_ptap_w20h10_r0p5
