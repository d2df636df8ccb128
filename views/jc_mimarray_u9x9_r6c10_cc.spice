* jc_mimarray_u9x9_r6c10_cc, written by jelcal.spice from cells.toml
.subckt jc_mimarray_u9x9_r6c10_cc top bot vss
XCbot_0 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_1 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_2 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_3 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_4 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_5 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_6 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_7 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_8 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_9 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_10 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_11 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_12 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_13 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_14 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_15 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_16 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_17 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_18 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_19 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_20 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_21 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_22 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_23 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_24 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_25 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_26 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_27 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_28 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_29 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_30 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_31 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_32 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_33 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_34 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_35 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_36 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_37 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_38 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_39 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_40 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_41 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_42 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_43 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_44 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_45 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_46 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_47 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_48 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_49 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_50 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_51 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_52 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_53 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_54 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_55 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_56 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_57 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_58 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XCbot_59 top bot sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD0 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD11 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD13 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD14 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD15 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD16 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD17 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD18 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD19 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD20 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD21 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD22 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD23 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD24 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD25 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD26 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD27 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD28 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD29 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD30 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD31 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD32 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD33 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD34 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
XD35 vss vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9
.ends jc_mimarray_u9x9_r6c10_cc
