v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
B 5 37.5 -42.5 42.5 -37.5 {name=bot dir=inout}
B 5 -42.5 -42.5 -37.5 -37.5 {name=code dir=in}
B 5 -42.5 -22.5 -37.5 -17.5 {name=en dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=vref dir=inout}
B 5 -42.5 37.5 -37.5 42.5 {name=vdd dir=inout}
B 5 -42.5 57.5 -37.5 62.5 {name=vss dir=inout}
T {@symname} -30 -80 0 0 0.2 0.2 {}
T {@name} -30 65 0 0 0.2 0.2 {}
