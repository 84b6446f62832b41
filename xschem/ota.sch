v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -680 0 0 {name=p1 lab=inp}
C {devices/lab_pin.sym} -600 -680 2 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/ipin.sym} -600 -640 0 0 {name=p2 lab=inn}
C {devices/lab_pin.sym} -600 -640 2 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/ipin.sym} -600 -600 0 0 {name=p3 lab=vcmfb}
C {devices/lab_pin.sym} -600 -600 2 0 {name=l3 sig_type=std_logic lab=vcmfb}
C {devices/ipin.sym} -600 -560 0 0 {name=p4 lab=vbp}
C {devices/lab_pin.sym} -600 -560 2 0 {name=l4 sig_type=std_logic lab=vbp}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=vbn}
C {devices/lab_pin.sym} -600 -520 2 0 {name=l5 sig_type=std_logic lab=vbn}
C {devices/ipin.sym} -600 -480 0 0 {name=p6 lab=vcp}
C {devices/lab_pin.sym} -600 -480 2 0 {name=l6 sig_type=std_logic lab=vcp}
C {devices/ipin.sym} -600 -440 0 0 {name=p7 lab=vcn}
C {devices/lab_pin.sym} -600 -440 2 0 {name=l7 sig_type=std_logic lab=vcn}
C {devices/ipin.sym} -600 -400 0 0 {name=p8 lab=buf_on}
C {devices/lab_pin.sym} -600 -400 2 0 {name=l8 sig_type=std_logic lab=buf_on}
C {devices/opin.sym} -600 -360 0 0 {name=p9 lab=outp}
C {devices/lab_pin.sym} -600 -360 0 0 {name=l9 sig_type=std_logic lab=outp}
C {devices/opin.sym} -600 -320 0 0 {name=p10 lab=outn}
C {devices/lab_pin.sym} -600 -320 0 0 {name=l10 sig_type=std_logic lab=outn}
C {devices/iopin.sym} -600 -280 0 0 {name=p11 lab=vdd}
C {devices/lab_pin.sym} -600 -280 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -600 -240 0 0 {name=p12 lab=vss}
C {devices/lab_pin.sym} -600 -240 2 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 2 0 {name=l13 sig_type=std_logic lab=buf_on_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l14 sig_type=std_logic lab=buf_on}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 2 0 {name=l16 sig_type=std_logic lab=vdd}
T {buf_on inverter} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 2 0 {name=l17 sig_type=std_logic lab=buf_on_b}
C {devices/lab_pin.sym} 300 0 0 0 {name=l18 sig_type=std_logic lab=buf_on}
C {devices/lab_pin.sym} 340 30 2 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 2 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=M3 l=0.5u w=100u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 2 0 {name=l21 sig_type=std_logic lab=tail_d}
C {devices/lab_pin.sym} 620 0 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 -30 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 0 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {tail, 50 PMOS units} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=M4 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 2 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 940 0 0 0 {name=l26 sig_type=std_logic lab=buf_on_b}
C {devices/lab_pin.sym} 980 -30 2 0 {name=l27 sig_type=std_logic lab=tail_d}
C {devices/lab_pin.sym} 980 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {tail switch} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M5 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 2 0 {name=l29 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l30 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 1300 -30 2 0 {name=l31 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1300 0 2 0 {name=l32 sig_type=std_logic lab=tail}
T {input pair, short for a low Cgs} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6 l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l33 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 170 2 0 {name=l35 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 200 2 0 {name=l36 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M7 l=0.5u w=36u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 170 2 0 {name=l37 sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} 300 200 0 0 {name=l38 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 340 230 2 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 200 2 0 {name=l40 sig_type=std_logic lab=vss}
T {fold sinks under CMFB, 36 NMOS units} 360 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M8 l=0.5u w=36u ng=36 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 170 2 0 {name=l41 sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} 620 200 0 0 {name=l42 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 660 230 2 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 200 2 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 200 0 0 {name=M9 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 170 2 0 {name=l45 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 940 200 0 0 {name=l46 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 230 2 0 {name=l47 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 980 200 2 0 {name=l48 sig_type=std_logic lab=vss}
T {NMOS cascodes} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 200 0 0 {name=M10 l=0.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 170 2 0 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1260 200 0 0 {name=l50 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 1300 230 2 0 {name=l51 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 1300 200 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M11 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 430 2 0 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l54 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 370 2 0 {name=l55 sig_type=std_logic lab=casn}
C {devices/lab_pin.sym} 20 400 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {PMOS cascodes} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M12 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 430 2 0 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 300 400 0 0 {name=l58 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 340 370 2 0 {name=l59 sig_type=std_logic lab=casp}
C {devices/lab_pin.sym} 340 400 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 400 0 0 {name=M13 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 430 2 0 {name=l61 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 620 400 0 0 {name=l62 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 660 370 2 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 660 400 2 0 {name=l64 sig_type=std_logic lab=vdd}
T {output branch sources, 10 PMOS units} 680 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 400 0 0 {name=M14 l=0.5u w=20u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 430 2 0 {name=l65 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 940 400 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 980 370 2 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 400 2 0 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=M15 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 370 2 0 {name=l69 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 1260 400 0 0 {name=l70 sig_type=std_logic lab=buf_on}
C {devices/lab_pin.sym} 1300 430 2 0 {name=l71 sig_type=std_logic lab=sinkn}
C {devices/lab_pin.sym} 1300 400 2 0 {name=l72 sig_type=std_logic lab=vss}
T {branch switches} 1320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M16 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 2 0 {name=l73 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 sig_type=std_logic lab=buf_on}
C {devices/lab_pin.sym} 20 630 2 0 {name=l75 sig_type=std_logic lab=sinkp}
C {devices/lab_pin.sym} 20 600 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 600 0 0 {name=M17 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 630 2 0 {name=l77 sig_type=std_logic lab=casn}
C {devices/lab_pin.sym} 300 600 0 0 {name=l78 sig_type=std_logic lab=buf_on_b}
C {devices/lab_pin.sym} 340 570 2 0 {name=l79 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 340 600 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 600 0 0 {name=M18 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 630 2 0 {name=l81 sig_type=std_logic lab=casp}
C {devices/lab_pin.sym} 620 600 0 0 {name=l82 sig_type=std_logic lab=buf_on_b}
C {devices/lab_pin.sym} 660 570 2 0 {name=l83 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 660 600 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {Branch currents are cut at the drains of the tail, the sources and the sinks, so every} -600 800 0 0 0.3 0.3 {}
T {gate stays on its bias line while off and the next turn-on disturbs no bias line.} -600 880 0 0 0.3 0.3 {}
