v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/lab_pin.sym} -400 -600 2 0 {name=l1 sig_type=std_logic lab=inp}
C {devices/ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {devices/lab_pin.sym} -400 -560 2 0 {name=l3 sig_type=std_logic lab=inn}
C {devices/ipin.sym} -400 -520 0 0 {name=p3 lab=trk}
C {devices/lab_pin.sym} -400 -520 2 0 {name=l5 sig_type=std_logic lab=trk}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=busp}
C {devices/lab_pin.sym} -400 -480 2 0 {name=l7 sig_type=std_logic lab=busp}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=busn}
C {devices/lab_pin.sym} -400 -440 2 0 {name=l9 sig_type=std_logic lab=busn}
C {devices/opin.sym} -400 -400 0 0 {name=p6 lab=vgp}
C {devices/lab_pin.sym} -400 -400 0 0 {name=l11 sig_type=std_logic lab=vgp}
C {devices/opin.sym} -400 -360 0 0 {name=p7 lab=vgn}
C {devices/lab_pin.sym} -400 -360 0 0 {name=l13 sig_type=std_logic lab=vgn}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=vdd}
C {devices/lab_pin.sym} -400 -320 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=vss}
C {devices/lab_pin.sym} -400 -280 2 0 {name=l17 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -100 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 -130 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -70 2 0 {name=l20 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l21 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} -480 -100 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 60 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 30 2 0 {name=l24 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} -480 90 2 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 60 0 0 {name=l26 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} -480 60 2 0 {name=l27 sig_type=std_logic lab=vss}
T {trk inverted for the hold devices} -1300 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 220 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 190 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 250 2 0 {name=l31 sig_type=std_logic lab=trk_late}
C {devices/lab_pin.sym} -520 220 0 0 {name=l32 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} -480 220 2 0 {name=l33 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 380 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 350 2 0 {name=l35 sig_type=std_logic lab=trk_late}
C {devices/lab_pin.sym} -480 410 2 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 380 0 0 {name=l37 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} -480 380 2 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 540 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -480 510 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 570 2 0 {name=l41 sig_type=std_logic lab=trkb_late}
C {devices/lab_pin.sym} -520 540 0 0 {name=l42 sig_type=std_logic lab=trk_late}
C {devices/lab_pin.sym} -480 540 2 0 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 700 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 670 2 0 {name=l45 sig_type=std_logic lab=trkb_late}
C {devices/lab_pin.sym} -480 730 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 700 0 0 {name=l47 sig_type=std_logic lab=trk_late}
C {devices/lab_pin.sym} -480 700 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 860 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -480 830 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -480 890 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -520 860 0 0 {name=l52 sig_type=std_logic lab=trk_late}
C {devices/lab_pin.sym} -480 860 2 0 {name=l53 sig_type=std_logic lab=vss}
T {trkb_late releases the boot capacitor bottom only after vg
has taken its charge, and rises slowly in hold so that vg
can follow the bottom down within VDD} -1300 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 2 0 {name=l56 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -470 2 0 {name=l57 sig_type=std_logic lab=busp}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l58 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -500 2 0 {name=l59 sig_type=std_logic lab=vss}
T {sampling switch} 90 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -340 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 2 0 {name=l62 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 -310 2 0 {name=l63 sig_type=std_logic lab=basep}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l64 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -340 2 0 {name=l65 sig_type=std_logic lab=vss}
T {lifts the boot capacitor with the input} 90 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M10 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -210 2 0 {name=l68 sig_type=std_logic lab=basep}
C {devices/lab_pin.sym} 20 -150 2 0 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -180 0 0 {name=l70 sig_type=std_logic lab=trkb_late}
C {devices/lab_pin.sym} 20 -180 2 0 {name=l71 sig_type=std_logic lab=vss}
T {boot capacitor bottom to ground in hold} 90 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -50 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 10 2 0 {name=l75 sig_type=std_logic lab=boostp}
C {devices/lab_pin.sym} -20 -20 0 0 {name=l76 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 -20 2 0 {name=l77 sig_type=std_logic lab=boostp}
T {charges the boot capacitor in hold
well on the boosted node} 90 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 2 0 {name=l80 sig_type=std_logic lab=boostp}
C {devices/lab_pin.sym} 20 170 2 0 {name=l81 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -20 140 0 0 {name=l82 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} 20 140 2 0 {name=l83 sig_type=std_logic lab=boostp}
T {boot capacitor onto vg in track
kept at 2 um to limit the kick into the
boot capacitor bottom at track start} 90 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 2 0 {name=l86 sig_type=std_logic lab=boostp}
C {devices/lab_pin.sym} 20 330 2 0 {name=l87 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l88 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 20 300 2 0 {name=l89 sig_type=std_logic lab=boostp}
T {turns the vg switch off in hold} 90 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 2 0 {name=l92 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} 920 -470 2 0 {name=l93 sig_type=std_logic lab=basep}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l94 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 920 -500 2 0 {name=l95 sig_type=std_logic lab=vss}
T {keeps the vg switch on in track} 990 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -340 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -370 2 0 {name=l98 sig_type=std_logic lab=passp}
C {devices/lab_pin.sym} 920 -310 2 0 {name=l99 sig_type=std_logic lab=basep}
C {devices/lab_pin.sym} 880 -340 0 0 {name=l100 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 920 -340 2 0 {name=l101 sig_type=std_logic lab=vss}
T {starts the vg switch at track start} 990 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -180 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -210 2 0 {name=l104 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 920 -150 2 0 {name=l105 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 -180 2 0 {name=l107 sig_type=std_logic lab=vss}
T {cascode, so the trkb device never sees vg} 990 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -20 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -50 2 0 {name=l110 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 920 10 2 0 {name=l111 sig_type=std_logic lab=basep}
C {devices/lab_pin.sym} 880 -20 0 0 {name=l112 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 920 -20 2 0 {name=l113 sig_type=std_logic lab=vss}
T {vg pull-down to the boot capacitor bottom
rather than ground, so vg stays within VDD of it} 990 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 140 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 110 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 170 2 0 {name=l117 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 880 140 0 0 {name=l118 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 920 140 2 0 {name=l119 sig_type=std_logic lab=vdd}
T {parks the cascode source at VDD in track} 990 120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 270 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 330 2 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l124 sig_type=std_logic lab=cascodep}
C {devices/lab_pin.sym} 920 300 2 0 {name=l125 sig_type=std_logic lab=vdd}
T {holds the cascode source against the trkb edge} 990 280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -500 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -530 2 0 {name=l128 sig_type=std_logic lab=boostp}
C {devices/lab_pin.sym} 1800 -470 2 0 {name=l129 sig_type=std_logic lab=basep}
T {boot capacitor, 1 pF} 1890 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -500 0 0 {name=M20 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -530 2 0 {name=l132 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2620 -470 2 0 {name=l133 sig_type=std_logic lab=busn}
C {devices/lab_pin.sym} 2580 -500 0 0 {name=l134 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2620 -500 2 0 {name=l135 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -340 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -370 2 0 {name=l137 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2620 -310 2 0 {name=l138 sig_type=std_logic lab=basen}
C {devices/lab_pin.sym} 2580 -340 0 0 {name=l139 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2620 -340 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -180 0 0 {name=M22 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -210 2 0 {name=l142 sig_type=std_logic lab=basen}
C {devices/lab_pin.sym} 2620 -150 2 0 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2580 -180 0 0 {name=l144 sig_type=std_logic lab=trkb_late}
C {devices/lab_pin.sym} 2620 -180 2 0 {name=l145 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -20 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -50 2 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 10 2 0 {name=l148 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 2580 -20 0 0 {name=l149 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2620 -20 2 0 {name=l150 sig_type=std_logic lab=boostn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 140 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 110 2 0 {name=l152 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 2620 170 2 0 {name=l153 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2580 140 0 0 {name=l154 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 2620 140 2 0 {name=l155 sig_type=std_logic lab=boostn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 300 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 270 2 0 {name=l157 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 2620 330 2 0 {name=l158 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l159 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 2620 300 2 0 {name=l160 sig_type=std_logic lab=boostn}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -500 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -530 2 0 {name=l162 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 3520 -470 2 0 {name=l163 sig_type=std_logic lab=basen}
C {devices/lab_pin.sym} 3480 -500 0 0 {name=l164 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 3520 -500 2 0 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -340 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -370 2 0 {name=l167 sig_type=std_logic lab=passn}
C {devices/lab_pin.sym} 3520 -310 2 0 {name=l168 sig_type=std_logic lab=basen}
C {devices/lab_pin.sym} 3480 -340 0 0 {name=l169 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 3520 -340 2 0 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -180 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -210 2 0 {name=l172 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 3520 -150 2 0 {name=l173 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 3480 -180 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 -180 2 0 {name=l175 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -20 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 -50 2 0 {name=l177 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 3520 10 2 0 {name=l178 sig_type=std_logic lab=basen}
C {devices/lab_pin.sym} 3480 -20 0 0 {name=l179 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 3520 -20 2 0 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 140 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 110 2 0 {name=l182 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 170 2 0 {name=l183 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 3480 140 0 0 {name=l184 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 3520 140 2 0 {name=l185 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 300 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3520 270 2 0 {name=l187 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3520 330 2 0 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l189 sig_type=std_logic lab=cascoden}
C {devices/lab_pin.sym} 3520 300 2 0 {name=l190 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4400 -500 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 4400 -530 2 0 {name=l192 sig_type=std_logic lab=boostn}
C {devices/lab_pin.sym} 4400 -470 2 0 {name=l193 sig_type=std_logic lab=basen}
T {Written by scripts/sampler_schematic.py. Edit the script, not this file.} 0 -700 0 0 0.3 0.3 {}
T {P side} 0 -620 0 0 0.3 0.3 {}
T {N side} 2600 -620 0 0 0.3 0.3 {}
