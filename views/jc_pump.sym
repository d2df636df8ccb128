v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [abs_sym_path jc_pump.spice]])"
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
L 7 -150 120 -130 120 {}
L 7 -150 140 -130 140 {}
B 4 -130 -20 130 160 {fill=0}
B 5 -152.5 -2.5 -147.5 2.5 {name=en dir=inout}
B 5 -152.5 17.5 -147.5 22.5 {name=enb dir=inout}
B 5 -152.5 37.5 -147.5 42.5 {name=nbias dir=inout}
B 5 -152.5 57.5 -147.5 62.5 {name=hi dir=inout}
B 5 -152.5 77.5 -147.5 82.5 {name=lo dir=inout}
B 5 -152.5 97.5 -147.5 102.5 {name=pump dir=inout}
B 5 -152.5 117.5 -147.5 122.5 {name=vdd dir=inout}
B 5 -152.5 137.5 -147.5 142.5 {name=vss dir=inout}
T {en} -125 -6 0 0 0.2 0.2 {}
T {enb} -125 14 0 0 0.2 0.2 {}
T {nbias} -125 34 0 0 0.2 0.2 {}
T {hi} -125 54 0 0 0.2 0.2 {}
T {lo} -125 74 0 0 0.2 0.2 {}
T {pump} -125 94 0 0 0.2 0.2 {}
T {vdd} -125 114 0 0 0.2 0.2 {}
T {vss} -125 134 0 0 0.2 0.2 {}
T {@symname} -130 165 0 0 0.2 0.2 {}
T {@name} 130 -20 2 1 0.2 0.2 {}
T {leaf} 125 -16 0 1 0.2 0.2 {}
