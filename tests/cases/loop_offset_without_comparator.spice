* calosc with its comparator renamed
.subckt calosc vdd vss en sel_mim osc
XTH vdd vss en v1 v2 vhold jc_thresholds
XCOMPARE sense vref hi en enb vdd vss nbc jc_comparator
.ends calosc

.subckt spare_pair vdd vss en enb nbc vref sense hi
XCMP sense vref hi en enb vdd vss nbc jc_comparator
.ends spare_pair
