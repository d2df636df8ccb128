* a comparator pair around calosc; only the top cell's XCMP takes the offset
.subckt jc_comparator inp inn out en enb vdd vss nbias
XA a inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
XB b inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1
.ends jc_comparator

.subckt spare_pair vdd vss en enb nbc vref sense hi
XCMP sense vref hi en enb vdd vss nbc jc_comparator
.ends spare_pair

.subckt calosc vdd vss en sel_mim osc
XTH vdd vss en v1 v2 vhold jc_thresholds
XCMP sense vref hi en enb vdd vss nbc jc_comparator
XRH v2 vref lo lob vdd vss jc_tgate
XRL v1 vref lob lo vdd vss jc_tgate
.ends calosc
