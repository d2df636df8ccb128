v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [abs_sym_path jc_pair_n_w5l4_f4_xq.spice]])"
generator="jelcal.symbol from cells.toml, pair"
}
V {}
S {}
E {}
L 7 -150 0 -130 0 {}
L 7 -150 20 -130 20 {}
L 7 -150 40 -130 40 {}
L 7 -150 60 -130 60 {}
L 7 -150 80 -130 80 {}
L 7 -150 100 -130 100 {}
B 4 -130 -20 130 120 {fill=0}
B 5 -152.5 -2.5 -147.5 2.5 {name=da dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=db dir=inout}
B 5 -152.5 37.5 -147.5 42.5 {name=ga dir=inout}
B 5 -152.5 57.5 -147.5 62.5 {name=gb dir=inout}
B 5 -152.5 77.5 -147.5 82.5 {name=s dir=inout}
B 5 -152.5 97.5 -147.5 102.5 {name=b dir=inout}
T {da} -125 -6 0 0 0.2 0.2 {}
T {db} -125 14 0 0 0.2 0.2 {}
T {ga} -125 34 0 0 0.2 0.2 {}
T {gb} -125 54 0 0 0.2 0.2 {}
T {s} -125 74 0 0 0.2 0.2 {}
T {b} -125 94 0 0 0.2 0.2 {}
T {@symname} -130 125 0 0 0.2 0.2 {}
T {@name} 130 -20 2 1 0.2 0.2 {}
T {pair} 125 -16 0 1 0.2 0.2 {}
