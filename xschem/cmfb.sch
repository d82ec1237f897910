v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs 50 ff: 2/3 of the foot gate swing, light output load} -60 60 0 0 0.25 0.25 {}
T {cr 25 ff = cs/2} 440 60 0 0 0.25 0.25 {}
T {transmission gates on the vocm and output side, nmos on the vbn side} 0 620 0 0 0.25 0.25 {}
T {estimated wire loads} 1000 60 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vocm}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=vbn}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=vcmfb}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=p1_b}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=p2_b}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=pre}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=pre_b}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=hold}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CSN model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CRP model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l5 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 500 30 0 1 {name=l6 sig_type=std_logic lab=rtop_p}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CRN model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l7 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 700 30 0 1 {name=l8 sig_type=std_logic lab=rtop_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=S1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 sig_type=std_logic lab=rtop_p}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 250 0 0 {name=S1PP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 280 0 1 {name=l13 sig_type=std_logic lab=rtop_p}
C {devices/lab_pin.sym} 120 250 0 0 {name=l14 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 160 220 0 1 {name=l15 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 160 250 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=S1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 1 {name=l17 sig_type=std_logic lab=rtop_n}
C {devices/lab_pin.sym} 380 250 0 0 {name=l18 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 420 280 0 1 {name=l19 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 420 250 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 250 0 0 {name=S1NP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 280 0 1 {name=l21 sig_type=std_logic lab=rtop_n}
C {devices/lab_pin.sym} 520 250 0 0 {name=l22 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 560 220 0 1 {name=l23 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 560 250 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 250 0 0 {name=S1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 1 {name=l25 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 780 250 0 0 {name=l26 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 820 280 0 1 {name=l27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=S2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 sig_type=std_logic lab=rtop_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l30 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l31 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 400 0 0 {name=S2PP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 430 0 1 {name=l33 sig_type=std_logic lab=rtop_p}
C {devices/lab_pin.sym} 120 400 0 0 {name=l34 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 160 370 0 1 {name=l35 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 160 400 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=S2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l37 sig_type=std_logic lab=rtop_n}
C {devices/lab_pin.sym} 380 400 0 0 {name=l38 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 420 430 0 1 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 400 0 0 {name=S2NP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 430 0 1 {name=l41 sig_type=std_logic lab=rtop_n}
C {devices/lab_pin.sym} 520 400 0 0 {name=l42 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 560 370 0 1 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 560 400 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=S2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l45 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 780 400 0 0 {name=l46 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 820 430 0 1 {name=l47 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 820 400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 550 0 0 {name=SPPN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 1 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -20 550 0 0 {name=l50 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 20 580 0 1 {name=l51 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 20 550 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 550 0 0 {name=SPPP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 580 0 1 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 550 0 0 {name=l54 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 160 520 0 1 {name=l55 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 160 550 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 550 0 0 {name=SPNN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 1 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 380 550 0 0 {name=l58 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 420 580 0 1 {name=l59 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 420 550 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 550 0 0 {name=SPNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 560 580 0 1 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 520 550 0 0 {name=l62 sig_type=std_logic lab=pre_b}
C {devices/lab_pin.sym} 560 520 0 1 {name=l63 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 560 550 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 550 0 0 {name=SPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 1 {name=l65 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 780 550 0 0 {name=l66 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 820 580 0 1 {name=l67 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 820 550 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 550 0 0 {name=SH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 520 0 1 {name=l69 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 980 550 0 0 {name=l70 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 1020 580 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 550 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l73 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 0 0 0 {name=CW2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l75 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1160 0 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1160 -30 0 1 {name=l77 sig_type=std_logic lab=rtop_p}
C {devices/lab_pin.sym} 1160 30 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 0 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 1 {name=l79 sig_type=std_logic lab=rtop_n}
C {devices/lab_pin.sym} 1240 30 0 1 {name=l80 sig_type=std_logic lab=vss}
