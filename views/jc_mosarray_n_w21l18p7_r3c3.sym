v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [abs_sym_path jc_mosarray_n_w21l18p7_r3c3.spice]])"
generator="jelcal.symbol from cells.toml, mosarray"
}
V {}
S {}
E {}
L 7 -150 0 -130 0 {}
L 7 -150 20 -130 20 {}
B 4 -130 -20 130 40 {fill=0}
B 5 -152.5 -2.5 -147.5 2.5 {name=gate dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=bot dir=inout}
T {gate} -125 -6 0 0 0.2 0.2 {}
T {bot} -125 14 0 0 0.2 0.2 {}
T {@symname} -130 45 0 0 0.2 0.2 {}
T {@name} 130 -20 2 1 0.2 0.2 {}
T {mosarray} 125 -16 0 1 0.2 0.2 {}
