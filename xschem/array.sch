v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input transmission gates, one pair a pixel a plate} -420 -620 0 0 0.3 0.3 {}
T {l=1u: the long-channel thresholds keep the gate conducting
at mid-supply at ss_cold; w=4u/8u keeps the sampling loop
under 30 kohm with a 20 kohm source} -420 -580 0 0 0.2 0.2 {}
T {unit capacitors 8.11u x 8.11u = 100 ff
top plate (c0) on the amplifier side} 560 -620 0 0 0.2 0.2 {}
T {amplifier-side switches see vss, so nmos with full drive;
w=1u l=0.13u keeps injection small at about 1 kohm} 560 -180 0 0 0.2 0.2 {}
T {cout output-plate switches sit in the feedback loop:
wide and short so 0.9 pf sees well under 1 ns} 560 120 0 0 0.2 0.2 {}
T {reference gates and plate short, sized as the pixel gates} -420 -200 0 0 0.2 0.2 {}
T {vocm gates only charge cout during autozero} 200 200 0 0 0.2 0.2 {}
T {estimated wire loads} 700 -500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -800 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -800 -680 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -800 -660 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -800 -640 0 0 {name=p4 lab=vin0}
C {devices/ipin.sym} -800 -620 0 0 {name=p5 lab=vin1}
C {devices/ipin.sym} -800 -600 0 0 {name=p6 lab=vin2}
C {devices/ipin.sym} -800 -580 0 0 {name=p7 lab=vin3}
C {devices/ipin.sym} -800 -560 0 0 {name=p8 lab=vin4}
C {devices/ipin.sym} -800 -540 0 0 {name=p9 lab=vin5}
C {devices/ipin.sym} -800 -520 0 0 {name=p10 lab=vin6}
C {devices/ipin.sym} -800 -500 0 0 {name=p11 lab=vin7}
C {devices/ipin.sym} -800 -480 0 0 {name=p12 lab=vin8}
C {devices/iopin.sym} -800 -460 0 0 {name=p13 lab=sump}
C {devices/iopin.sym} -800 -440 0 0 {name=p14 lab=sumn}
C {devices/iopin.sym} -800 -420 0 0 {name=p15 lab=outp}
C {devices/iopin.sym} -800 -400 0 0 {name=p16 lab=outn}
C {devices/ipin.sym} -800 -380 0 0 {name=p17 lab=vocm}
C {devices/ipin.sym} -800 -360 0 0 {name=p18 lab=pa0}
C {devices/ipin.sym} -800 -340 0 0 {name=p19 lab=pa1}
C {devices/ipin.sym} -800 -320 0 0 {name=p20 lab=pa2}
C {devices/ipin.sym} -800 -300 0 0 {name=p21 lab=pa3}
C {devices/ipin.sym} -800 -280 0 0 {name=p22 lab=pa4}
C {devices/ipin.sym} -800 -260 0 0 {name=p23 lab=pa5}
C {devices/ipin.sym} -800 -240 0 0 {name=p24 lab=pa6}
C {devices/ipin.sym} -800 -220 0 0 {name=p25 lab=pa7}
C {devices/ipin.sym} -800 -200 0 0 {name=p26 lab=pa8}
C {devices/ipin.sym} -800 -180 0 0 {name=p27 lab=pa0_b}
C {devices/ipin.sym} -800 -160 0 0 {name=p28 lab=pa1_b}
C {devices/ipin.sym} -800 -140 0 0 {name=p29 lab=pa2_b}
C {devices/ipin.sym} -800 -120 0 0 {name=p30 lab=pa3_b}
C {devices/ipin.sym} -800 -100 0 0 {name=p31 lab=pa4_b}
C {devices/ipin.sym} -800 -80 0 0 {name=p32 lab=pa5_b}
C {devices/ipin.sym} -800 -60 0 0 {name=p33 lab=pa6_b}
C {devices/ipin.sym} -800 -40 0 0 {name=p34 lab=pa7_b}
C {devices/ipin.sym} -800 -20 0 0 {name=p35 lab=pa8_b}
C {devices/ipin.sym} -800 0 0 0 {name=p36 lab=pb0}
C {devices/ipin.sym} -800 20 0 0 {name=p37 lab=pb1}
C {devices/ipin.sym} -800 40 0 0 {name=p38 lab=pb2}
C {devices/ipin.sym} -800 60 0 0 {name=p39 lab=pb3}
C {devices/ipin.sym} -800 80 0 0 {name=p40 lab=pb4}
C {devices/ipin.sym} -800 100 0 0 {name=p41 lab=pb5}
C {devices/ipin.sym} -800 120 0 0 {name=p42 lab=pb6}
C {devices/ipin.sym} -800 140 0 0 {name=p43 lab=pb7}
C {devices/ipin.sym} -800 160 0 0 {name=p44 lab=pb8}
C {devices/ipin.sym} -800 180 0 0 {name=p45 lab=pb0_b}
C {devices/ipin.sym} -800 200 0 0 {name=p46 lab=pb1_b}
C {devices/ipin.sym} -800 220 0 0 {name=p47 lab=pb2_b}
C {devices/ipin.sym} -800 240 0 0 {name=p48 lab=pb3_b}
C {devices/ipin.sym} -800 260 0 0 {name=p49 lab=pb4_b}
C {devices/ipin.sym} -800 280 0 0 {name=p50 lab=pb5_b}
C {devices/ipin.sym} -800 300 0 0 {name=p51 lab=pb6_b}
C {devices/ipin.sym} -800 320 0 0 {name=p52 lab=pb7_b}
C {devices/ipin.sym} -800 340 0 0 {name=p53 lab=pb8_b}
C {devices/ipin.sym} -800 360 0 0 {name=p54 lab=ra}
C {devices/ipin.sym} -800 380 0 0 {name=p55 lab=ra_b}
C {devices/ipin.sym} -800 400 0 0 {name=p56 lab=rb}
C {devices/ipin.sym} -800 420 0 0 {name=p57 lab=rb_b}
C {devices/ipin.sym} -800 440 0 0 {name=p58 lab=sh}
C {devices/ipin.sym} -800 460 0 0 {name=p59 lab=sh_b}
C {devices/ipin.sym} -800 480 0 0 {name=p60 lab=bs}
C {devices/ipin.sym} -800 500 0 0 {name=p61 lab=bt}
C {devices/ipin.sym} -800 520 0 0 {name=p62 lab=az2}
C {devices/ipin.sym} -800 540 0 0 {name=p63 lab=az2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -460 0 0 {name=MNA[0:8] l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -490 0 0 {name=l1 lab=vin0,vin1,vin2,vin3,vin4,vin5,vin6,vin7,vin8}
C {devices/lab_pin.sym} -420 -460 0 0 {name=l2 lab=pa0,pa1,pa2,pa3,pa4,pa5,pa6,pa7,pa8}
C {devices/lab_pin.sym} -380 -430 0 0 {name=l3 lab=ia}
C {devices/lab_pin.sym} -380 -460 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -460 0 0 {name=MPA[0:8] l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -490 0 0 {name=l5 lab=vin0,vin1,vin2,vin3,vin4,vin5,vin6,vin7,vin8}
C {devices/lab_pin.sym} -220 -460 0 0 {name=l6 lab=pa0_b,pa1_b,pa2_b,pa3_b,pa4_b,pa5_b,pa6_b,pa7_b,pa8_b}
C {devices/lab_pin.sym} -180 -430 0 0 {name=l7 lab=ia}
C {devices/lab_pin.sym} -180 -460 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=MNB[0:8] l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -330 0 0 {name=l9 lab=vin0,vin1,vin2,vin3,vin4,vin5,vin6,vin7,vin8}
C {devices/lab_pin.sym} -420 -300 0 0 {name=l10 lab=pb0,pb1,pb2,pb3,pb4,pb5,pb6,pb7,pb8}
C {devices/lab_pin.sym} -380 -270 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPB[0:8] l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 0 {name=l13 lab=vin0,vin1,vin2,vin3,vin4,vin5,vin6,vin7,vin8}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l14 lab=pb0_b,pb1_b,pb2_b,pb3_b,pb4_b,pb5_b,pb6_b,pb7_b,pb8_b}
C {devices/lab_pin.sym} -180 -270 0 0 {name=l15 lab=ib}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -120 0 0 {name=MNRA l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -150 0 0 {name=l17 lab=vref}
C {devices/lab_pin.sym} -420 -120 0 0 {name=l18 lab=ra}
C {devices/lab_pin.sym} -380 -90 0 0 {name=l19 lab=ia}
C {devices/lab_pin.sym} -380 -120 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -120 0 0 {name=MPRA l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -150 0 0 {name=l21 lab=vref}
C {devices/lab_pin.sym} -220 -120 0 0 {name=l22 lab=ra_b}
C {devices/lab_pin.sym} -180 -90 0 0 {name=l23 lab=ia}
C {devices/lab_pin.sym} -180 -120 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MNRB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l25 lab=vref}
C {devices/lab_pin.sym} -420 0 0 0 {name=l26 lab=rb}
C {devices/lab_pin.sym} -380 30 0 0 {name=l27 lab=ib}
C {devices/lab_pin.sym} -380 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 0 0 0 {name=MPRB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 0 {name=l29 lab=vref}
C {devices/lab_pin.sym} -220 0 0 0 {name=l30 lab=rb_b}
C {devices/lab_pin.sym} -180 30 0 0 {name=l31 lab=ib}
C {devices/lab_pin.sym} -180 0 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 120 0 0 {name=MNSH l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -380 90 0 0 {name=l33 lab=ia}
C {devices/lab_pin.sym} -420 120 0 0 {name=l34 lab=sh}
C {devices/lab_pin.sym} -380 150 0 0 {name=l35 lab=ib}
C {devices/lab_pin.sym} -380 120 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 120 0 0 {name=MPSH l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 0 {name=l37 lab=ia}
C {devices/lab_pin.sym} -220 120 0 0 {name=l38 lab=sh_b}
C {devices/lab_pin.sym} -180 150 0 0 {name=l39 lab=ib}
C {devices/lab_pin.sym} -180 120 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 -500 0 0 {name=CINA model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l41 lab=xa}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l42 lab=ia}
C {sg13g2_pr/cap_cmim.sym} 300 -500 0 0 {name=CINB model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l43 lab=xb}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l44 lab=ib}
C {sg13g2_pr/cap_cmim.sym} 400 -500 0 0 {name=COUTP[0:8] model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l45 lab=sump}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l46 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 500 -500 0 0 {name=COUTN[0:8] model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -530 0 0 {name=l47 lab=sumn}
C {devices/lab_pin.sym} 500 -470 0 0 {name=l48 lab=con}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=MBSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l49 lab=xa}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l50 lab=bs}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -300 0 0 {name=MBSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l53 lab=xb}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l54 lab=bs}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MBTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l57 lab=xa}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l58 lab=bt}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l59 lab=sump}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -300 0 0 {name=MBTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l61 lab=xb}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l62 lab=bt}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l63 lab=sumn}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNOP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l65 lab=outp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l66 lab=az2_b}
C {devices/lab_pin.sym} 220 30 0 0 {name=l67 lab=cop}
C {devices/lab_pin.sym} 220 0 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPOP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l69 lab=outp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l70 lab=az2}
C {devices/lab_pin.sym} 320 30 0 0 {name=l71 lab=cop}
C {devices/lab_pin.sym} 320 0 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNON l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l73 lab=outn}
C {devices/lab_pin.sym} 380 0 0 0 {name=l74 lab=az2_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l75 lab=con}
C {devices/lab_pin.sym} 420 0 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPON l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l77 lab=outn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l78 lab=az2}
C {devices/lab_pin.sym} 520 30 0 0 {name=l79 lab=con}
C {devices/lab_pin.sym} 520 0 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l81 lab=vocm}
C {devices/lab_pin.sym} 180 300 0 0 {name=l82 lab=az2}
C {devices/lab_pin.sym} 220 330 0 0 {name=l83 lab=cop}
C {devices/lab_pin.sym} 220 300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPVP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l85 lab=vocm}
C {devices/lab_pin.sym} 280 300 0 0 {name=l86 lab=az2_b}
C {devices/lab_pin.sym} 320 330 0 0 {name=l87 lab=cop}
C {devices/lab_pin.sym} 320 300 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNVN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l89 lab=vocm}
C {devices/lab_pin.sym} 380 300 0 0 {name=l90 lab=az2}
C {devices/lab_pin.sym} 420 330 0 0 {name=l91 lab=con}
C {devices/lab_pin.sym} 420 300 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MPVN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l93 lab=vocm}
C {devices/lab_pin.sym} 480 300 0 0 {name=l94 lab=az2_b}
C {devices/lab_pin.sym} 520 330 0 0 {name=l95 lab=con}
C {devices/lab_pin.sym} 520 300 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 700 -400 0 0 {name=CWIA model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 700 -430 0 0 {name=l97 lab=ia}
C {devices/lab_pin.sym} 700 -370 0 0 {name=l98 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 -400 0 0 {name=CWIB model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 760 -430 0 0 {name=l99 lab=ib}
C {devices/lab_pin.sym} 760 -370 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 820 -400 0 0 {name=CWSP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l101 lab=sump}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l102 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 -400 0 0 {name=CWSN model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 880 -430 0 0 {name=l103 lab=sumn}
C {devices/lab_pin.sym} 880 -370 0 0 {name=l104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 940 -400 0 0 {name=CWOP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 940 -430 0 0 {name=l105 lab=cop}
C {devices/lab_pin.sym} 940 -370 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -400 0 0 {name=CWON model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -430 0 0 {name=l107 lab=con}
C {devices/lab_pin.sym} 1000 -370 0 0 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1060 -400 0 0 {name=CWXA model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l109 lab=xa}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1120 -400 0 0 {name=CWXB model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1120 -430 0 0 {name=l111 lab=xb}
C {devices/lab_pin.sym} 1120 -370 0 0 {name=l112 lab=vss}
