* jc_mimarray_u4x4_r4c8_cc_a8b24, written by jelcal.spice from cells.toml
.subckt jc_mimarray_u4x4_r4c8_cc_a8b24 top a b vss
XCa_0 top a sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCa_1 top a sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCa_2 top a sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCa_3 top a sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCa_4 top a sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCa_5 top a sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCa_6 top a sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCa_7 top a sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_0 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_1 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_2 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_3 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_4 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_5 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_6 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_7 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_8 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_9 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_10 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_11 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_12 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_13 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_14 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_15 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_16 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_17 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_18 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_19 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_20 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_21 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_22 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XCb_23 top b sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD0 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD11 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD13 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD14 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD15 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD16 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD17 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD18 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD19 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD20 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD21 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD22 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD23 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD24 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD25 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD26 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
XD27 vss vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends jc_mimarray_u4x4_r4c8_cc_a8b24
