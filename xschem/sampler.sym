v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 120 -120 120 120 {}
L 4 120 120 -120 120 {}
L 4 -120 120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 120 -80 140 -80 {}
L 4 120 -40 140 -40 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
L 4 -140 40 -120 40 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=inn dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=busp dir=inout}
B 5 137.5 -42.5 142.5 -37.5 {name=busn dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=vgp dir=out}
B 5 137.5 37.5 142.5 42.5 {name=vgn dir=out}
B 5 -142.5 37.5 -137.5 42.5 {name=trk dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {@symname} -40 -20 0 0 0.3 0.3 {}
T {@name} 125 -140 0 0 0.2 0.2 {}
T {inp} -115 -90 0 0 0.2 0.2 {}
T {inn} -115 -50 0 0 0.2 0.2 {}
T {trk} -115 30 0 0 0.2 0.2 {}
T {busp} 115 -90 0 1 0.2 0.2 {}
T {busn} 115 -50 0 1 0.2 0.2 {}
T {vgp} 115 -10 0 1 0.2 0.2 {}
T {vgn} 115 30 0 1 0.2 0.2 {}
T {vdd} 5 -115 0 0 0.2 0.2 {}
T {vss} 5 95 0 0 0.2 0.2 {}
