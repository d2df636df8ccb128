* jc_mimarray_u5x5_r4c4_cc_a4b12, written by jelcal.spice from cells.toml
.subckt jc_mimarray_u5x5_r4c4_cc_a4b12 top a b vss
XCa_0 top a sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCa_1 top a sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCa_2 top a sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCa_3 top a sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_0 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_1 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_2 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_3 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_4 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_5 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_6 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_7 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_8 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_9 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_10 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XCb_11 top b sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD0 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD11 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD13 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD14 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD15 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD16 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD17 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD18 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
XD19 vss vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5
.ends jc_mimarray_u5x5_r4c4_cc_a4b12
