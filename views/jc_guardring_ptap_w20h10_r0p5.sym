v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [abs_sym_path jc_guardring_ptap_w20h10_r0p5.spice]])"
generator="jelcal.symbol from cells.toml, guardring"
}
V {}
S {}
E {}
L 7 -150 0 -130 0 {}
B 4 -130 -20 130 20 {fill=0}
B 5 -152.5 -2.5 -147.5 2.5 {name=vss dir=inout}
T {vss} -125 -6 0 0 0.2 0.2 {}
T {@symname} -130 25 0 0 0.2 0.2 {}
T {@name} 130 -20 2 1 0.2 0.2 {}
T {guardring} 125 -16 0 1 0.2 0.2 {}
