v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-input StrongARM, since the top plates sit near 0.45 V, where an NMOS pair has no overdrive at ss and -40 C.} -80 -260 0 0 0.2 0.2 {}
T {Input pair 4u/0.2u: longer than minimum for offset and noise, sized for about 0.5 mV rms input noise.} -80 -230 0 0 0.2 0.2 {}
T {NOR latch holds the decision while the core resets, so the logic can sample at the next falling edge.} 900 -230 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} -200 0 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} -240 0 0 0 {name=lx1_0 lab=clk}
C {devices/lab_pin.sym} -160 0 0 0 {name=lx1_1 lab=clk_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MT l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -120 0 0 {name=lMT2030__ lab=tail}
C {devices/lab_pin.sym} -20 -150 0 0 {name=lMT_m200_ lab=clk_b}
C {devices/lab_pin.sym} 20 -180 0 0 {name=lMT20_m30_ lab=vdd}
C {devices/lab_pin.sym} 20 -150 0 0 {name=lMT200__ lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=lM12030__ lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=lM1_m200_ lab=inp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=lM120_m30_ lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=lM1200__ lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 0 {name=lM22030__ lab=x2}
C {devices/lab_pin.sym} 180 0 0 0 {name=lM2_m200_ lab=inn}
C {devices/lab_pin.sym} 220 -30 0 0 {name=lM220_m30_ lab=tail}
C {devices/lab_pin.sym} 220 0 0 0 {name=lM2200__ lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 180 0 0 {name=lM32030__ lab=o1}
C {devices/lab_pin.sym} -20 150 0 0 {name=lM3_m200_ lab=o2}
C {devices/lab_pin.sym} 20 120 0 0 {name=lM320_m30_ lab=x1}
C {devices/lab_pin.sym} 20 150 0 0 {name=lM3200__ lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 180 0 0 {name=lM42030__ lab=o2}
C {devices/lab_pin.sym} 180 150 0 0 {name=lM4_m200_ lab=o1}
C {devices/lab_pin.sym} 220 120 0 0 {name=lM420_m30_ lab=x2}
C {devices/lab_pin.sym} 220 150 0 0 {name=lM4200__ lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=lM520_m30_ lab=o1}
C {devices/lab_pin.sym} -20 300 0 0 {name=lM5_m200_ lab=o2}
C {devices/lab_pin.sym} 20 330 0 0 {name=lM52030__ lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=lM5200__ lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=lM620_m30_ lab=o2}
C {devices/lab_pin.sym} 180 300 0 0 {name=lM6_m200_ lab=o1}
C {devices/lab_pin.sym} 220 330 0 0 {name=lM62030__ lab=vss}
C {devices/lab_pin.sym} 220 300 0 0 {name=lM6200__ lab=vss}
T {Reset: all four inner nodes to ground while clk is low.} 380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=lMR120_m30_ lab=x1}
C {devices/lab_pin.sym} 380 0 0 0 {name=lMR1_m200_ lab=clk_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=lMR12030__ lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=lMR1200__ lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -30 0 0 {name=lMR220_m30_ lab=x2}
C {devices/lab_pin.sym} 530 0 0 0 {name=lMR2_m200_ lab=clk_b}
C {devices/lab_pin.sym} 570 30 0 0 {name=lMR22030__ lab=vss}
C {devices/lab_pin.sym} 570 0 0 0 {name=lMR2200__ lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=lMR320_m30_ lab=o1}
C {devices/lab_pin.sym} 680 0 0 0 {name=lMR3_m200_ lab=clk_b}
C {devices/lab_pin.sym} 720 30 0 0 {name=lMR32030__ lab=vss}
C {devices/lab_pin.sym} 720 0 0 0 {name=lMR3200__ lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 0 0 0 {name=MR4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -30 0 0 {name=lMR420_m30_ lab=o2}
C {devices/lab_pin.sym} 830 0 0 0 {name=lMR4_m200_ lab=clk_b}
C {devices/lab_pin.sym} 870 30 0 0 {name=lMR42030__ lab=vss}
C {devices/lab_pin.sym} 870 0 0 0 {name=lMR4200__ lab=vss}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 0 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 940 -20 0 0 {name=lx2_0 lab=o1}
C {devices/lab_pin.sym} 940 20 0 0 {name=lx2_1 lab=outn}
C {devices/lab_pin.sym} 1060 0 0 0 {name=lx2_2 lab=outp}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1000 150 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 940 130 0 0 {name=lx3_0 lab=o2}
C {devices/lab_pin.sym} 940 170 0 0 {name=lx3_1 lab=outp}
C {devices/lab_pin.sym} 1060 150 0 0 {name=lx3_2 lab=outn}
C {devices/ipin.sym} -400 400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 420 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 440 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -400 460 0 0 {name=p4 lab=outp}
C {devices/opin.sym} -400 480 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} -400 500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 520 0 0 {name=p7 lab=vss}
