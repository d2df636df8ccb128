* a netlist of a cell that the oscillator does not use
.subckt jc_other a b
X0 a b b b sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
.ends
