* jc_bias with its ports and no device
.subckt jc_bias en vdd vss nbias
C0 nbias vss 12.8f
.ends
