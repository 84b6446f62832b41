v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bus switch: gate from the sampler's booster, so Vgs = VDD in track. 2u keeps its share of the track RC small.} -80 -160 0 0 0.2 0.2 {}
T {Plate driver: an inverter on VREF, input code_b, cut off by the en pair so the plate floats while en is low.} 120 -200 0 0 0.2 0.2 {}
T {PMOS pair 2u each, since VREF = 0.9 V leaves an NMOS no drive and the stack halves the current.} 120 -170 0 0 0.2 0.2 {}
T {MNC 1u, drive is ample at 0 V. MNE 0.5u/0.5u slows the plates going to ground to the pace of the weak PMOS pair,} 420 -140 0 0 0.2 0.2 {}
T {which the falling top plate otherwise drags below ground at the mid-scale load. Its small gate keeps the kick small when en falls.} 420 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MB l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=bus}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=vg}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=bot}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -60 0 0 {name=MPE l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l5 lab=vref}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l7 lab=stack_p}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 60 0 0 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=l9 lab=stack_p}
C {devices/lab_pin.sym} 180 60 0 0 {name=l10 lab=code_b}
C {devices/lab_pin.sym} 220 90 0 0 {name=l11 lab=bot}
C {devices/lab_pin.sym} 220 60 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -60 0 0 {name=MNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l13 lab=bot}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l14 lab=code_b}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l15 lab=stack_n}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=MNE l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l17 lab=stack_n}
C {devices/lab_pin.sym} 380 60 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 420 90 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 60 0 0 {name=l20 lab=vss}
C {devices/iopin.sym} -200 200 0 0 {name=p1 lab=bot}
C {devices/iopin.sym} -200 220 0 0 {name=p2 lab=bus}
C {devices/ipin.sym} -200 240 0 0 {name=p3 lab=vg}
C {devices/ipin.sym} -200 260 0 0 {name=p4 lab=code_b}
C {devices/ipin.sym} -200 280 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 300 0 0 {name=p6 lab=en_b}
C {devices/iopin.sym} -200 320 0 0 {name=p7 lab=vref}
C {devices/iopin.sym} -200 340 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 360 0 0 {name=p9 lab=vss}
