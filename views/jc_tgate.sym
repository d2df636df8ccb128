v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [abs_sym_path jc_tgate.spice]])"
generator="jelcal.symbol from cells.toml, leaf"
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
B 5 -152.5 -2.5 -147.5 2.5 {name=a dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=b dir=inout}
B 5 -152.5 37.5 -147.5 42.5 {name=on dir=inout}
B 5 -152.5 57.5 -147.5 62.5 {name=onb dir=inout}
B 5 -152.5 77.5 -147.5 82.5 {name=vdd dir=inout}
B 5 -152.5 97.5 -147.5 102.5 {name=vss dir=inout}
T {a} -125 -6 0 0 0.2 0.2 {}
T {b} -125 14 0 0 0.2 0.2 {}
T {on} -125 34 0 0 0.2 0.2 {}
T {onb} -125 54 0 0 0.2 0.2 {}
T {vdd} -125 74 0 0 0.2 0.2 {}
T {vss} -125 94 0 0 0.2 0.2 {}
T {@symname} -130 125 0 0 0.2 0.2 {}
T {@name} 130 -20 2 1 0.2 0.2 {}
T {leaf} 125 -16 0 1 0.2 0.2 {}
