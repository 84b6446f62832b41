v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LSB plate driver: an inverter on VREF fed by the NAND, so the plate is at ground unless en and code are both high. Sized for the 8 Cu LSB (1.2 pF) to settle in a few ns.} -80 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vref}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=gate_ref}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=bot}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=bot}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=gate_ref}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 540 -20 0 0 {name=l13 lab=code}
C {devices/lab_pin.sym} 540 20 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 660 0 0 0 {name=l15 lab=gate_ref}
C {devices/iopin.sym} -200 200 0 0 {name=p1 lab=bot}
C {devices/ipin.sym} -200 220 0 0 {name=p2 lab=code}
C {devices/ipin.sym} -200 240 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -200 260 0 0 {name=p4 lab=vref}
C {devices/iopin.sym} -200 280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 300 0 0 {name=p6 lab=vss}
