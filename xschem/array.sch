v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pixel gates onto ia, one a pixel: l=1u keeps them conducting at mid-supply
at ss_cold; 4u/8u keeps the sampling loop under 30 kohm with a 20 kohm source} -40 -660 0 0 0.2 0.2 {}
T {vref gate onto ib and the plate short, sized as the pixel gates} 380 -660 0 0 0.2 0.2 {}
T {half-width compensation devices, source and drain on the plate, gated
against the vref gate: they take back the channel charge of the gates that
open at the end of phase 1 and balance ia against ib} 380 20 0 0 0.2 0.2 {}
T {unit capacitors 8.11u x 8.11u = 100 ff, top plate (c0) on the amplifier side} 380 700 0 0 0.2 0.2 {}
T {cout, nine units a side} 800 -660 0 0 0.2 0.2 {}
T {amplifier-side switches see vss, so nmos with full drive; 1u/0.13u keeps
injection small at about 1 kohm. bt takes a positive packet straight, bx crossed} 1220 -660 0 0 0.2 0.2 {}
T {cout output-plate switches sit in the feedback loop:
wide and short so 0.9 pf sees well under 1 ns} 1220 300 0 0 0.2 0.2 {}
T {vocm gates three times the first size: cout resets within
200 ns of autozero near mid-supply at ss_cold} 1220 980 0 0 0.2 0.2 {}
T {estimated wire loads} 1640 -660 0 0 0.2 0.2 {}
C {devices/iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -580 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -560 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -600 -540 0 0 {name=p4 lab=vin0}
C {devices/ipin.sym} -600 -520 0 0 {name=p5 lab=vin1}
C {devices/ipin.sym} -600 -500 0 0 {name=p6 lab=vin2}
C {devices/ipin.sym} -600 -480 0 0 {name=p7 lab=vin3}
C {devices/ipin.sym} -600 -460 0 0 {name=p8 lab=vin4}
C {devices/ipin.sym} -600 -440 0 0 {name=p9 lab=vin5}
C {devices/ipin.sym} -600 -420 0 0 {name=p10 lab=vin6}
C {devices/ipin.sym} -600 -400 0 0 {name=p11 lab=vin7}
C {devices/ipin.sym} -600 -380 0 0 {name=p12 lab=vin8}
C {devices/iopin.sym} -600 -360 0 0 {name=p13 lab=sump}
C {devices/iopin.sym} -600 -340 0 0 {name=p14 lab=sumn}
C {devices/iopin.sym} -600 -320 0 0 {name=p15 lab=outp}
C {devices/iopin.sym} -600 -300 0 0 {name=p16 lab=outn}
C {devices/ipin.sym} -600 -280 0 0 {name=p17 lab=vocm}
C {devices/ipin.sym} -600 -260 0 0 {name=p18 lab=pa0}
C {devices/ipin.sym} -600 -240 0 0 {name=p19 lab=pa1}
C {devices/ipin.sym} -600 -220 0 0 {name=p20 lab=pa2}
C {devices/ipin.sym} -600 -200 0 0 {name=p21 lab=pa3}
C {devices/ipin.sym} -600 -180 0 0 {name=p22 lab=pa4}
C {devices/ipin.sym} -600 -160 0 0 {name=p23 lab=pa5}
C {devices/ipin.sym} -600 -140 0 0 {name=p24 lab=pa6}
C {devices/ipin.sym} -600 -120 0 0 {name=p25 lab=pa7}
C {devices/ipin.sym} -600 -100 0 0 {name=p26 lab=pa8}
C {devices/ipin.sym} -600 -80 0 0 {name=p27 lab=pa0_b}
C {devices/ipin.sym} -600 -60 0 0 {name=p28 lab=pa1_b}
C {devices/ipin.sym} -600 -40 0 0 {name=p29 lab=pa2_b}
C {devices/ipin.sym} -600 -20 0 0 {name=p30 lab=pa3_b}
C {devices/ipin.sym} -600 0 0 0 {name=p31 lab=pa4_b}
C {devices/ipin.sym} -600 20 0 0 {name=p32 lab=pa5_b}
C {devices/ipin.sym} -600 40 0 0 {name=p33 lab=pa6_b}
C {devices/ipin.sym} -600 60 0 0 {name=p34 lab=pa7_b}
C {devices/ipin.sym} -600 80 0 0 {name=p35 lab=pa8_b}
C {devices/ipin.sym} -600 100 0 0 {name=p36 lab=rb}
C {devices/ipin.sym} -600 120 0 0 {name=p37 lab=rb_b}
C {devices/ipin.sym} -600 140 0 0 {name=p38 lab=sh}
C {devices/ipin.sym} -600 160 0 0 {name=p39 lab=sh_b}
C {devices/ipin.sym} -600 180 0 0 {name=p40 lab=bs}
C {devices/ipin.sym} -600 200 0 0 {name=p41 lab=bt}
C {devices/ipin.sym} -600 220 0 0 {name=p42 lab=bx}
C {devices/ipin.sym} -600 240 0 0 {name=p43 lab=az2}
C {devices/ipin.sym} -600 260 0 0 {name=p44 lab=az2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -560 0 0 {name=MNA0 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l1 lab=vin0}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l2 lab=pa0}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l3 lab=ia}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -420 0 0 {name=MPA0 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l5 lab=vin0}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l6 lab=pa0_b}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l7 lab=ia}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=MNA1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l9 lab=vin1}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l10 lab=pa1}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l11 lab=ia}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPA1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l13 lab=vin1}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l14 lab=pa1_b}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l15 lab=ia}
C {devices/lab_pin.sym} 20 -140 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNA2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l17 lab=vin2}
C {devices/lab_pin.sym} -20 0 0 0 {name=l18 lab=pa2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l19 lab=ia}
C {devices/lab_pin.sym} 20 0 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 140 0 0 {name=MPA2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 1 {name=l21 lab=vin2}
C {devices/lab_pin.sym} -20 140 0 0 {name=l22 lab=pa2_b}
C {devices/lab_pin.sym} 20 170 0 1 {name=l23 lab=ia}
C {devices/lab_pin.sym} 20 140 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNA3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 1 {name=l25 lab=vin3}
C {devices/lab_pin.sym} -20 280 0 0 {name=l26 lab=pa3}
C {devices/lab_pin.sym} 20 310 0 1 {name=l27 lab=ia}
C {devices/lab_pin.sym} 20 280 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=MPA3 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 1 {name=l29 lab=vin3}
C {devices/lab_pin.sym} -20 420 0 0 {name=l30 lab=pa3_b}
C {devices/lab_pin.sym} 20 450 0 1 {name=l31 lab=ia}
C {devices/lab_pin.sym} 20 420 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNA4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 1 {name=l33 lab=vin4}
C {devices/lab_pin.sym} -20 560 0 0 {name=l34 lab=pa4}
C {devices/lab_pin.sym} 20 590 0 1 {name=l35 lab=ia}
C {devices/lab_pin.sym} 20 560 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPA4 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l37 lab=vin4}
C {devices/lab_pin.sym} -20 700 0 0 {name=l38 lab=pa4_b}
C {devices/lab_pin.sym} 20 730 0 1 {name=l39 lab=ia}
C {devices/lab_pin.sym} 20 700 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNA5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l41 lab=vin5}
C {devices/lab_pin.sym} -20 840 0 0 {name=l42 lab=pa5}
C {devices/lab_pin.sym} 20 870 0 1 {name=l43 lab=ia}
C {devices/lab_pin.sym} 20 840 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=MPA5 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 1 {name=l45 lab=vin5}
C {devices/lab_pin.sym} -20 980 0 0 {name=l46 lab=pa5_b}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l47 lab=ia}
C {devices/lab_pin.sym} 20 980 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNA6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l49 lab=vin6}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l50 lab=pa6}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l51 lab=ia}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1260 0 0 {name=MPA6 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l53 lab=vin6}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l54 lab=pa6_b}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l55 lab=ia}
C {devices/lab_pin.sym} 20 1260 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNA7 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l57 lab=vin7}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l58 lab=pa7}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l59 lab=ia}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPA7 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l61 lab=vin7}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l62 lab=pa7_b}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l63 lab=ia}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1680 0 0 {name=MNA8 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1650 0 1 {name=l65 lab=vin8}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l66 lab=pa8}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l67 lab=ia}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=MPA8 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l69 lab=vin8}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l70 lab=pa8_b}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l71 lab=ia}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -560 0 0 {name=MNRB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -590 0 1 {name=l73 lab=vref}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l74 lab=rb}
C {devices/lab_pin.sym} 440 -530 0 1 {name=l75 lab=ib}
C {devices/lab_pin.sym} 440 -560 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -420 0 0 {name=MPRB l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -450 0 1 {name=l77 lab=vref}
C {devices/lab_pin.sym} 400 -420 0 0 {name=l78 lab=rb_b}
C {devices/lab_pin.sym} 440 -390 0 1 {name=l79 lab=ib}
C {devices/lab_pin.sym} 440 -420 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -280 0 0 {name=MNSH l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -310 0 1 {name=l81 lab=ia}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l82 lab=sh}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l83 lab=ib}
C {devices/lab_pin.sym} 440 -280 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -140 0 0 {name=MPSH l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -170 0 1 {name=l85 lab=ia}
C {devices/lab_pin.sym} 400 -140 0 0 {name=l86 lab=sh_b}
C {devices/lab_pin.sym} 440 -110 0 1 {name=l87 lab=ib}
C {devices/lab_pin.sym} 440 -140 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 120 0 0 {name=MNCA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 90 0 1 {name=l89 lab=ia}
C {devices/lab_pin.sym} 400 120 0 0 {name=l90 lab=rb_b}
C {devices/lab_pin.sym} 440 150 0 1 {name=l91 lab=ia}
C {devices/lab_pin.sym} 440 120 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=MPCA l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 1 {name=l93 lab=ia}
C {devices/lab_pin.sym} 400 260 0 0 {name=l94 lab=rb}
C {devices/lab_pin.sym} 440 290 0 1 {name=l95 lab=ia}
C {devices/lab_pin.sym} 440 260 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 400 0 0 {name=MNCB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l97 lab=ib}
C {devices/lab_pin.sym} 400 400 0 0 {name=l98 lab=rb_b}
C {devices/lab_pin.sym} 440 430 0 1 {name=l99 lab=ib}
C {devices/lab_pin.sym} 440 400 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 540 0 0 {name=MPCB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 510 0 1 {name=l101 lab=ib}
C {devices/lab_pin.sym} 400 540 0 0 {name=l102 lab=rb}
C {devices/lab_pin.sym} 440 570 0 1 {name=l103 lab=ib}
C {devices/lab_pin.sym} 440 540 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 420 800 0 0 {name=CINA model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l105 lab=xa}
C {devices/lab_pin.sym} 420 830 0 1 {name=l106 lab=ia}
C {sg13g2_pr/cap_cmim.sym} 420 940 0 0 {name=CINB model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 910 0 1 {name=l107 lab=xb}
C {devices/lab_pin.sym} 420 970 0 1 {name=l108 lab=ib}
C {sg13g2_pr/cap_cmim.sym} 840 -560 0 0 {name=COUTP0 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -590 0 1 {name=l109 lab=sump}
C {devices/lab_pin.sym} 840 -530 0 1 {name=l110 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 840 -420 0 0 {name=COUTP1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -450 0 1 {name=l111 lab=sump}
C {devices/lab_pin.sym} 840 -390 0 1 {name=l112 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 840 -280 0 0 {name=COUTP2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -310 0 1 {name=l113 lab=sump}
C {devices/lab_pin.sym} 840 -250 0 1 {name=l114 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 840 -140 0 0 {name=COUTP3 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -170 0 1 {name=l115 lab=sump}
C {devices/lab_pin.sym} 840 -110 0 1 {name=l116 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=COUTP4 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l117 lab=sump}
C {devices/lab_pin.sym} 840 30 0 1 {name=l118 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 840 140 0 0 {name=COUTP5 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 110 0 1 {name=l119 lab=sump}
C {devices/lab_pin.sym} 840 170 0 1 {name=l120 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 840 280 0 0 {name=COUTP6 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 250 0 1 {name=l121 lab=sump}
C {devices/lab_pin.sym} 840 310 0 1 {name=l122 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 840 420 0 0 {name=COUTP7 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 390 0 1 {name=l123 lab=sump}
C {devices/lab_pin.sym} 840 450 0 1 {name=l124 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 840 560 0 0 {name=COUTP8 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 530 0 1 {name=l125 lab=sump}
C {devices/lab_pin.sym} 840 590 0 1 {name=l126 lab=cop}
C {sg13g2_pr/cap_cmim.sym} 840 700 0 0 {name=COUTN0 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 670 0 1 {name=l127 lab=sumn}
C {devices/lab_pin.sym} 840 730 0 1 {name=l128 lab=con}
C {sg13g2_pr/cap_cmim.sym} 840 840 0 0 {name=COUTN1 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 810 0 1 {name=l129 lab=sumn}
C {devices/lab_pin.sym} 840 870 0 1 {name=l130 lab=con}
C {sg13g2_pr/cap_cmim.sym} 840 980 0 0 {name=COUTN2 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 950 0 1 {name=l131 lab=sumn}
C {devices/lab_pin.sym} 840 1010 0 1 {name=l132 lab=con}
C {sg13g2_pr/cap_cmim.sym} 840 1120 0 0 {name=COUTN3 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1090 0 1 {name=l133 lab=sumn}
C {devices/lab_pin.sym} 840 1150 0 1 {name=l134 lab=con}
C {sg13g2_pr/cap_cmim.sym} 840 1260 0 0 {name=COUTN4 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l135 lab=sumn}
C {devices/lab_pin.sym} 840 1290 0 1 {name=l136 lab=con}
C {sg13g2_pr/cap_cmim.sym} 840 1400 0 0 {name=COUTN5 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1370 0 1 {name=l137 lab=sumn}
C {devices/lab_pin.sym} 840 1430 0 1 {name=l138 lab=con}
C {sg13g2_pr/cap_cmim.sym} 840 1540 0 0 {name=COUTN6 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1510 0 1 {name=l139 lab=sumn}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l140 lab=con}
C {sg13g2_pr/cap_cmim.sym} 840 1680 0 0 {name=COUTN7 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1650 0 1 {name=l141 lab=sumn}
C {devices/lab_pin.sym} 840 1710 0 1 {name=l142 lab=con}
C {sg13g2_pr/cap_cmim.sym} 840 1820 0 0 {name=COUTN8 model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1790 0 1 {name=l143 lab=sumn}
C {devices/lab_pin.sym} 840 1850 0 1 {name=l144 lab=con}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -560 0 0 {name=MBSA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -590 0 1 {name=l145 lab=xa}
C {devices/lab_pin.sym} 1240 -560 0 0 {name=l146 lab=bs}
C {devices/lab_pin.sym} 1280 -530 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1280 -560 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -420 0 0 {name=MBSB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -450 0 1 {name=l149 lab=xb}
C {devices/lab_pin.sym} 1240 -420 0 0 {name=l150 lab=bs}
C {devices/lab_pin.sym} 1280 -390 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1280 -420 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -280 0 0 {name=MBTA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -310 0 1 {name=l153 lab=xa}
C {devices/lab_pin.sym} 1240 -280 0 0 {name=l154 lab=bt}
C {devices/lab_pin.sym} 1280 -250 0 1 {name=l155 lab=sump}
C {devices/lab_pin.sym} 1280 -280 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -140 0 0 {name=MBTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l157 lab=xb}
C {devices/lab_pin.sym} 1240 -140 0 0 {name=l158 lab=bt}
C {devices/lab_pin.sym} 1280 -110 0 1 {name=l159 lab=sumn}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MBXA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l161 lab=xa}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l162 lab=bx}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l163 lab=sumn}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 140 0 0 {name=MBXB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 110 0 1 {name=l165 lab=xb}
C {devices/lab_pin.sym} 1240 140 0 0 {name=l166 lab=bx}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l167 lab=sump}
C {devices/lab_pin.sym} 1280 140 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 400 0 0 {name=MNOP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l169 lab=outp}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l170 lab=az2_b}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l171 lab=cop}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 540 0 0 {name=MPOP l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 510 0 1 {name=l173 lab=outp}
C {devices/lab_pin.sym} 1240 540 0 0 {name=l174 lab=az2}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l175 lab=cop}
C {devices/lab_pin.sym} 1280 540 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 680 0 0 {name=MNON l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 650 0 1 {name=l177 lab=outn}
C {devices/lab_pin.sym} 1240 680 0 0 {name=l178 lab=az2_b}
C {devices/lab_pin.sym} 1280 710 0 1 {name=l179 lab=con}
C {devices/lab_pin.sym} 1280 680 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 820 0 0 {name=MPON l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 790 0 1 {name=l181 lab=outn}
C {devices/lab_pin.sym} 1240 820 0 0 {name=l182 lab=az2}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l183 lab=con}
C {devices/lab_pin.sym} 1280 820 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1080 0 0 {name=MNVP l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1050 0 1 {name=l185 lab=vocm}
C {devices/lab_pin.sym} 1240 1080 0 0 {name=l186 lab=az2}
C {devices/lab_pin.sym} 1280 1110 0 1 {name=l187 lab=cop}
C {devices/lab_pin.sym} 1280 1080 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1220 0 0 {name=MPVP l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1190 0 1 {name=l189 lab=vocm}
C {devices/lab_pin.sym} 1240 1220 0 0 {name=l190 lab=az2_b}
C {devices/lab_pin.sym} 1280 1250 0 1 {name=l191 lab=cop}
C {devices/lab_pin.sym} 1280 1220 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1360 0 0 {name=MNVN l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1330 0 1 {name=l193 lab=vocm}
C {devices/lab_pin.sym} 1240 1360 0 0 {name=l194 lab=az2}
C {devices/lab_pin.sym} 1280 1390 0 1 {name=l195 lab=con}
C {devices/lab_pin.sym} 1280 1360 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1500 0 0 {name=MPVN l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=l197 lab=vocm}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l198 lab=az2_b}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=l199 lab=con}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=l200 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1680 -560 0 0 {name=CWIA model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1680 -590 0 1 {name=l201 lab=ia}
C {devices/lab_pin.sym} 1680 -530 0 1 {name=l202 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 -420 0 0 {name=CWIB model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 1680 -450 0 1 {name=l203 lab=ib}
C {devices/lab_pin.sym} 1680 -390 0 1 {name=l204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 -280 0 0 {name=CWSUMP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1680 -310 0 1 {name=l205 lab=sump}
C {devices/lab_pin.sym} 1680 -250 0 1 {name=l206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 -140 0 0 {name=CWSUMN model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1680 -170 0 1 {name=l207 lab=sumn}
C {devices/lab_pin.sym} 1680 -110 0 1 {name=l208 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 0 0 0 {name=CWCOP model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l209 lab=cop}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l210 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 140 0 0 {name=CWCON model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1680 110 0 1 {name=l211 lab=con}
C {devices/lab_pin.sym} 1680 170 0 1 {name=l212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 280 0 0 {name=CWXA model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1680 250 0 1 {name=l213 lab=xa}
C {devices/lab_pin.sym} 1680 310 0 1 {name=l214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 420 0 0 {name=CWXB model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1680 390 0 1 {name=l215 lab=xb}
C {devices/lab_pin.sym} 1680 450 0 1 {name=l216 lab=vss}
