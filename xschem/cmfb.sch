v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -440 0 0 {name=p1 lab=outp}
C {devices/lab_pin.sym} -600 -440 2 0 {name=l1 sig_type=std_logic lab=outp}
C {devices/ipin.sym} -600 -400 0 0 {name=p2 lab=outn}
C {devices/lab_pin.sym} -600 -400 2 0 {name=l2 sig_type=std_logic lab=outn}
C {devices/ipin.sym} -600 -360 0 0 {name=p3 lab=vbn}
C {devices/lab_pin.sym} -600 -360 2 0 {name=l3 sig_type=std_logic lab=vbn}
C {devices/ipin.sym} -600 -320 0 0 {name=p4 lab=hold}
C {devices/lab_pin.sym} -600 -320 2 0 {name=l4 sig_type=std_logic lab=hold}
C {devices/opin.sym} -600 -280 0 0 {name=p5 lab=sense}
C {devices/lab_pin.sym} -600 -280 0 0 {name=l5 sig_type=std_logic lab=sense}
C {devices/iopin.sym} -600 -240 0 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} -600 -240 2 0 {name=l6 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 2 0 {name=l7 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 0 30 2 0 {name=l8 sig_type=std_logic lab=outp}
T {sense capacitors, bottom plates on the outputs} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l9 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 320 30 2 0 {name=l10 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 2 0 {name=l11 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 660 30 2 0 {name=l13 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 660 0 2 0 {name=l14 sig_type=std_logic lab=vss}
T {refresh to vbn in hold} 680 40 0 0 0.2 0.2 {}
T {The buffer holds both outputs at Vct while the sense node is refreshed to vbn,} -600 200 0 0 0.3 0.3 {}
T {so the capacitors store Vct - vbn and act as a level shift in track.} -600 280 0 0 0.3 0.3 {}
