v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=vref}
C {devices/lab_pin.sym} -600 -560 2 0 {name=l1 sig_type=std_logic lab=vref}
C {devices/opin.sym} -600 -520 0 0 {name=p2 lab=vbp}
C {devices/lab_pin.sym} -600 -520 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/opin.sym} -600 -480 0 0 {name=p3 lab=vbn}
C {devices/lab_pin.sym} -600 -480 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/opin.sym} -600 -440 0 0 {name=p4 lab=vcp}
C {devices/lab_pin.sym} -600 -440 0 0 {name=l4 sig_type=std_logic lab=vcp}
C {devices/opin.sym} -600 -400 0 0 {name=p5 lab=vcn}
C {devices/lab_pin.sym} -600 -400 0 0 {name=l5 sig_type=std_logic lab=vcn}
C {devices/opin.sym} -600 -360 0 0 {name=p6 lab=vct}
C {devices/lab_pin.sym} -600 -360 0 0 {name=l6 sig_type=std_logic lab=vct}
C {devices/opin.sym} -600 -320 0 0 {name=p7 lab=vicm}
C {devices/lab_pin.sym} -600 -320 0 0 {name=l7 sig_type=std_logic lab=vicm}
C {devices/iopin.sym} -600 -280 0 0 {name=p8 lab=vdd}
C {devices/lab_pin.sym} -600 -280 2 0 {name=l8 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -600 -240 0 0 {name=p9 lab=vss}
C {devices/lab_pin.sym} -600 -240 2 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5u l=584u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l10 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 0 30 2 0 {name=l11 sig_type=std_logic lab=vbn}
T {reference, about 2 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 2 0 {name=l12 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 0 0 0 {name=l13 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 340 30 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 0 2 0 {name=l15 sig_type=std_logic lab=vss}
T {NMOS unit, 1 um fingers} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 2 0 {name=l16 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 620 0 0 0 {name=l17 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 660 30 2 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 0 2 0 {name=l19 sig_type=std_logic lab=vss}
T {sits at the fold-node voltage, like the fold sinks} 680 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 2 0 {name=l20 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l21 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 980 30 2 0 {name=l22 sig_type=std_logic lab=casb}
C {devices/lab_pin.sym} 980 0 2 0 {name=l23 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 2 0 {name=l24 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1300 -30 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 0 2 0 {name=l27 sig_type=std_logic lab=vdd}
T {PMOS unit, 2 um fingers} 1320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 2 0 {name=l28 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l29 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 20 170 2 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 200 2 0 {name=l31 sig_type=std_logic lab=vdd}
T {holds the unit at the sources' drain voltage} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 200 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 170 2 0 {name=l32 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 300 200 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 340 230 2 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 340 200 2 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 200 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 230 2 0 {name=l36 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 620 200 0 0 {name=l37 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 660 170 2 0 {name=l38 sig_type=std_logic lab=dropp}
C {devices/lab_pin.sym} 660 200 2 0 {name=l39 sig_type=std_logic lab=vdd}
T {PMOS cascode replica} 680 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 200 0 0 {name=R5 w=0.5u l=389u model=rppd body=vdd spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 170 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 230 2 0 {name=l41 sig_type=std_logic lab=dropp}
T {0.2 V across the source. Body on an n-well at VDD: with the substrate as body, VDD exceeds the model's vmax and ngspice stalls on NaN.} 1000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 200 0 0 {name=R7 w=0.5u l=584u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 170 2 0 {name=l42 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1280 230 2 0 {name=l43 sig_type=std_logic lab=vcn}
T {from VREF, so no bias line feeds its own source} 1320 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 2 0 {name=l44 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} -20 400 0 0 {name=l45 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 20 430 2 0 {name=l46 sig_type=std_logic lab=dropn}
C {devices/lab_pin.sym} 20 400 2 0 {name=l47 sig_type=std_logic lab=vss}
T {NMOS cascode replica} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 400 0 0 {name=R6 w=0.5u l=389u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 320 370 2 0 {name=l48 sig_type=std_logic lab=dropn}
C {devices/lab_pin.sym} 320 430 2 0 {name=l49 sig_type=std_logic lab=vss}
T {0.2 V under the fold nodes} 360 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 400 0 0 {name=R2 w=0.5u l=437u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 640 370 2 0 {name=l50 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 640 430 2 0 {name=l51 sig_type=std_logic lab=vct}
T {Vct = VREF/2} 680 440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 400 0 0 {name=R3 w=0.5u l=291u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 960 370 2 0 {name=l52 sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 960 430 2 0 {name=l53 sig_type=std_logic lab=vicm}
C {sg13g2_pr/rppd.sym} 1280 400 0 0 {name=R4 w=0.5u l=145u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1280 370 2 0 {name=l54 sig_type=std_logic lab=vicm}
C {devices/lab_pin.sym} 1280 430 2 0 {name=l55 sig_type=std_logic lab=vss}
T {Vicm = VREF/6} 1320 440 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 2 0 {name=l56 sig_type=std_logic lab=vct}
C {devices/lab_pin.sym} 0 630 2 0 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 320 600 0 0 {name=C2 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 2 0 {name=l58 sig_type=std_logic lab=vicm}
T {C1 and C2 are 12 um squares, so Vct and Vicm come within 2% of their levels 0.3 us after VREF has risen. As 2 pF each they were still about 20% low when the first frame after reset began (ff, 1.08 V, 105 C). Both are used only while hold is high, and the kick when hold falls has decayed by the next hold.} 0 680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 630 2 0 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 640 600 0 0 {name=C3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 570 2 0 {name=l60 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 640 630 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 960 600 0 0 {name=C4 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 570 2 0 {name=l62 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 960 630 2 0 {name=l63 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 600 0 0 {name=C5 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 570 2 0 {name=l64 sig_type=std_logic lab=vcp}
C {devices/lab_pin.sym} 1280 630 2 0 {name=l65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 800 0 0 {name=C6 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 770 2 0 {name=l66 sig_type=std_logic lab=vcn}
C {devices/lab_pin.sym} 0 830 2 0 {name=l67 sig_type=std_logic lab=vss}
T {Not self-biased: the reference current is set by R1 from VREF, so there is no start-up loop.} -600 1000 0 0 0.3 0.3 {}
