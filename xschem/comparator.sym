v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -80 {}
B 5 -42.5 -62.5 -37.5 -57.5 {name=inp dir=in}
B 5 -42.5 -42.5 -37.5 -37.5 {name=inn dir=in}
B 5 -42.5 -2.5 -37.5 2.5 {name=clk dir=in}
B 5 37.5 -62.5 42.5 -57.5 {name=outp dir=out}
B 5 37.5 -42.5 42.5 -37.5 {name=outn dir=out}
B 5 -42.5 57.5 -37.5 62.5 {name=vdd dir=inout}
B 5 -42.5 77.5 -37.5 82.5 {name=vss dir=inout}
T {@symname} -30 -100 0 0 0.2 0.2 {}
T {@name} -30 85 0 0 0.2 0.2 {}
