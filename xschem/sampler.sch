v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampler pair} -800 -1240 0 0 0.6 0.6 {}
T {P half} -800 -1160 0 0 0.4 0.4 {}
T {N half, the P half repeated} -800 240 0 0 0.4 0.4 {}
T {shared track clock} -800 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} -800 -940 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -800 460 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 -10 0 0 {name=p3 lab=trk}
C {devices/iopin.sym} 1700 -940 0 0 {name=p4 lab=busp}
C {devices/iopin.sym} 1700 460 0 0 {name=p5 lab=busn}
C {devices/opin.sym} 1700 -880 0 0 {name=p6 lab=vgp}
C {devices/opin.sym} 1700 520 0 0 {name=p7 lab=vgn}
C {devices/iopin.sym} -780 -1080 0 1 {name=p8 lab=vdd}
C {devices/iopin.sym} -780 -1040 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -60 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -90 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -60 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 40 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 70 2 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 40 2 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 -10 3 0 {name=l5 sig_type=std_logic lab=trkb}
N 0 -30 0 -10 {}
N 0 -10 0 10 {}
N -40 -60 -60 -60 {}
N -60 -60 -60 -10 {}
N -60 -10 -60 40 {}
N -60 40 -40 40 {}
N -200 -10 -60 -10 {}
N 0 -10 200 -10 {}
N 200 -10 340 -10 {}
T {trk inverted for
the hold devices} -60 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -60 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 400 -90 2 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -60 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 40 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 400 70 2 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 40 2 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 -10 3 0 {name=l10 sig_type=std_logic lab=trk_late}
N 400 -30 400 -10 {}
N 400 -10 400 10 {}
N 360 -60 340 -60 {}
N 340 -60 340 -10 {}
N 340 -10 340 40 {}
N 340 40 360 40 {}
N 400 -10 600 -10 {}
N 600 -10 740 -10 {}
T {small devices, so trk_late
moves slowly into the
delay capacitor} 340 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -60 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -90 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -60 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 40 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 70 2 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 40 2 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 -10 2 0 {name=l15 sig_type=std_logic lab=trkb_late}
N 800 -30 800 -10 {}
N 800 -10 800 10 {}
N 760 -60 740 -60 {}
N 740 -60 740 -10 {}
N 740 -10 740 40 {}
N 740 40 760 40 {}
N 800 -10 1000 -10 {}
T {0.3/0.5 um pull-up, so trkb_late rises over
about 1.3 ns in hold and vg can follow the
boot capacitor bottom down within VDD.
1 um pull-down releases the bottom plate
about 0.25 ns after track starts.} 860 -200 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 160 0 0 {name=M7 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 130 2 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 190 2 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 160 2 0 {name=l18 sig_type=std_logic lab=vss}
N 740 40 740 160 {}
T {MOS capacitor that sets the delay.
Short weak devices driving it, not a long-
channel inverter, because that coupled the
trkb edge onto its own output.} 860 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -920 3 0 {name=M8 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -980 3 0 {name=l19 sig_type=std_logic lab=vss}
N -800 -940 -500 -940 {}
N -500 -940 -30 -940 {}
N 30 -940 1700 -940 {}
N 0 -940 0 -980 {}
N 0 -900 0 -880 {}
N 0 -880 1200 -880 {}
N 1200 -880 1700 -880 {}
N 1200 -880 1200 -680 {}
N 1100 -680 1200 -680 {}
T {sampling switch, 8 um in 4 fingers,
its gate held at the input plus VDD in track} 60 -1040 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 -830 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -540 -830 0 0 {name=l20 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} -500 -830 2 0 {name=l21 sig_type=std_logic lab=vss}
N -500 -940 -500 -860 {}
N -500 -800 -500 -480 {}
T {lifts the boot
capacitor bottom
with the input,
2 um} -800 -760 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -420 0 0 {name=M10 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -420 0 0 {name=l22 sig_type=std_logic lab=trkb_late}
C {devices/lab_pin.sym} 0 -390 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -420 2 0 {name=l24 sig_type=std_logic lab=vss}
N 0 -480 0 -450 {}
T {boot capacitor bottom to ground in hold, 6 um,
so the bottom stays near ground while vg
takes its charge at track start} 80 -440 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -800 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 -830 2 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -800 0 0 {name=l26 sig_type=std_logic lab=vgp}
N 0 -770 0 -760 {}
N 0 -760 0 -710 {}
N 0 -800 40 -800 {}
N 40 -800 40 -760 {}
N 0 -760 40 -760 {}
N 40 -760 250 -760 {}
N 250 -760 500 -760 {}
C {devices/lab_wire.sym} 250 -760 0 0 {name=l42 sig_type=std_logic lab=boostp}
N 500 -760 530 -760 {}
N 530 -760 1100 -760 {}
T {charges the boot capacitor
in hold, 1 um, its well
on the boosted node} -380 -740 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -720 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 -760 1100 -750 {}
N 1100 -720 1130 -720 {}
N 1130 -720 1130 -760 {}
N 1130 -760 1100 -760 {}
N 1100 -690 1100 -680 {}
N 1100 -680 1100 -670 {}
N 1060 -720 1000 -720 {}
N 1000 -720 1000 -680 {}
T {boot capacitor onto vg in track,
2 um to limit the kick into the boot
capacitor bottom at track start} 1240 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -720 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -720 0 0 {name=l27 sig_type=std_logic lab=vgp}
N 500 -760 500 -750 {}
N 500 -720 530 -720 {}
N 530 -720 530 -760 {}
T {turns the vg switch
off in hold, 0.5 um} 560 -840 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -640 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -640 0 0 {name=l28 sig_type=std_logic lab=vgp}
C {devices/lab_pin.sym} 500 -640 2 0 {name=l29 sig_type=std_logic lab=vss}
N 500 -690 500 -680 {}
N 500 -680 500 -670 {}
N 500 -680 700 -680 {}
N 700 -680 850 -680 {}
N 850 -680 1000 -680 {}
C {devices/lab_wire.sym} 850 -680 0 0 {name=l44 sig_type=std_logic lab=passp}
N 500 -610 500 -480 {}
T {1 um, keeps the vg
switch on in track} 250 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -640 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -640 0 0 {name=l30 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 700 -640 2 0 {name=l31 sig_type=std_logic lab=vss}
N 700 -680 700 -670 {}
N 700 -610 700 -480 {}
T {1 um, starts the vg
switch at track start} 720 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -640 0 0 {name=M16 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -640 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -640 2 0 {name=l33 sig_type=std_logic lab=vss}
N 1100 -610 1100 -595 {}
N 1100 -595 1100 -580 {}
N 1100 -595 1300 -595 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 -550 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 -550 0 0 {name=l34 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1100 -550 2 0 {name=l35 sig_type=std_logic lab=vss}
N 1100 -520 1100 -480 {}
T {vg pull-down: a 2 um cascode with its gate at VDD,
so the trkb device never sees vg, over 1 um returned
to the boot capacitor bottom rather than ground,
so vg stays within VDD of it} 1000 -450 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -640 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -670 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -640 0 0 {name=l37 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1300 -640 2 0 {name=l38 sig_type=std_logic lab=vdd}
N 1300 -610 1300 -595 {}
N 1300 -595 1370 -595 {}
N 1370 -595 1440 -595 {}
C {devices/lab_wire.sym} 1370 -595 0 0 {name=l45 sig_type=std_logic lab=cascodep}
T {0.5 um, parks the cascode
source at VDD in track} 1340 -700 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -595 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 -625 2 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -565 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -595 2 0 {name=l41 sig_type=std_logic lab=vdd}
T {2/0.5 um PMOS capacitor to VDD
holds the cascode source against
the trkb edge (an NMOS to ground
put its own gate at 1.43 V)} 1540 -600 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 0 -680 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 0 -650 0 -480 {}
N -500 -480 0 -480 {}
N 0 -480 250 -480 {}
N 250 -480 500 -480 {}
C {devices/lab_wire.sym} 250 -480 0 0 {name=l43 sig_type=std_logic lab=basep}
N 500 -480 700 -480 {}
N 700 -480 1100 -480 {}
T {boot capacitor, 26 x 26 um
(about 1 pF), seven times
the 150 fF on vg} 60 -730 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 3 0 {name=M20 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 0 420 3 0 {name=l119 sig_type=std_logic lab=vss}
N -800 460 -500 460 {}
N -500 460 -30 460 {}
N 30 460 1700 460 {}
N 0 460 0 420 {}
N 0 500 0 520 {}
N 0 520 1200 520 {}
N 1200 520 1700 520 {}
N 1200 520 1200 720 {}
N 1100 720 1200 720 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 570 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -540 570 0 0 {name=l120 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} -500 570 2 0 {name=l121 sig_type=std_logic lab=vss}
N -500 460 -500 540 {}
N -500 600 -500 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 980 0 0 {name=M22 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 980 0 0 {name=l122 sig_type=std_logic lab=trkb_late}
C {devices/lab_pin.sym} 0 1010 2 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 980 2 0 {name=l124 sig_type=std_logic lab=vss}
N 0 920 0 950 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 600 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 0 570 2 0 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 600 0 0 {name=l126 sig_type=std_logic lab=vgn}
N 0 630 0 640 {}
N 0 640 0 690 {}
N 0 600 40 600 {}
N 40 600 40 640 {}
N 0 640 40 640 {}
N 40 640 250 640 {}
N 250 640 500 640 {}
C {devices/lab_wire.sym} 250 640 0 0 {name=l142 sig_type=std_logic lab=boostn}
N 500 640 530 640 {}
N 530 640 1100 640 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 680 0 0 {name=M24 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1100 640 1100 650 {}
N 1100 680 1130 680 {}
N 1130 680 1130 640 {}
N 1130 640 1100 640 {}
N 1100 710 1100 720 {}
N 1100 720 1100 730 {}
N 1060 680 1000 680 {}
N 1000 680 1000 720 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 680 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 680 0 0 {name=l127 sig_type=std_logic lab=vgn}
N 500 640 500 650 {}
N 500 680 530 680 {}
N 530 680 530 640 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 760 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 760 0 0 {name=l128 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 500 760 2 0 {name=l129 sig_type=std_logic lab=vss}
N 500 710 500 720 {}
N 500 720 500 730 {}
N 500 720 700 720 {}
N 700 720 850 720 {}
N 850 720 1000 720 {}
C {devices/lab_wire.sym} 850 720 0 0 {name=l144 sig_type=std_logic lab=passn}
N 500 790 500 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 760 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 760 0 0 {name=l130 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 700 760 2 0 {name=l131 sig_type=std_logic lab=vss}
N 700 720 700 730 {}
N 700 790 700 920 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 760 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 760 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 760 2 0 {name=l133 sig_type=std_logic lab=vss}
N 1100 790 1100 805 {}
N 1100 805 1100 820 {}
N 1100 805 1300 805 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 850 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 850 0 0 {name=l134 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1100 850 2 0 {name=l135 sig_type=std_logic lab=vss}
N 1100 880 1100 920 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 760 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 730 2 0 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 760 0 0 {name=l137 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1300 760 2 0 {name=l138 sig_type=std_logic lab=vdd}
N 1300 790 1300 805 {}
N 1300 805 1370 805 {}
N 1370 805 1440 805 {}
C {devices/lab_wire.sym} 1370 805 0 0 {name=l145 sig_type=std_logic lab=cascoden}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 805 0 0 {name=M31 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1480 775 2 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 835 2 0 {name=l140 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 805 2 0 {name=l141 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 720 0 0 {name=C2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 0 750 0 920 {}
N -500 920 0 920 {}
N 0 920 250 920 {}
N 250 920 500 920 {}
C {devices/lab_wire.sym} 250 920 0 0 {name=l143 sig_type=std_logic lab=basen}
N 500 920 700 920 {}
N 700 920 1100 920 {}
