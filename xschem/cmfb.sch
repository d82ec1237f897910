v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cs 100 fF: sense capacitors, refreshed to vocm - vbf in every autozero} -60 -120 0 0 0.2 0.2 {}
T {cr 50 fF = cs/2} 440 -120 0 0 0.2 0.2 {}
T {sense gates 2u/0.13u: 41 kohm at vocm at ss_cold (the 0.5u pair is 300 kohm there)} 0 140 0 0 0.2 0.2 {}
T {refresh: cr across vocm and vbf on p1, onto the sense plates and vcmfb on p2} 0 500 0 0 0.2 0.2 {}
T {transmission gates on the vocm and sense side, nmos on the vbf side} 0 520 0 0 0.2 0.2 {}
T {foot gate held at vbf in autozero and while hold is high} 800 500 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vocm}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=vbf}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=vcmfb}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=p1_b}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=p2_b}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=az2}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=az2_b}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=hold}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=sense_p}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CSN model=cap_cmim w=8.11u l=8.11u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=sense_n}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=CRP model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l5 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 500 30 0 1 {name=l6 sig_type=std_logic lab=rtop_p}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CRN model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l7 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 700 30 0 1 {name=l8 sig_type=std_logic lab=rtop_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=SOPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 220 0 1 {name=l9 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} -20 250 0 0 {name=l10 sig_type=std_logic lab=az2_b}
C {devices/lab_pin.sym} 20 280 0 1 {name=l11 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 250 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 250 0 0 {name=SOPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 220 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 120 250 0 0 {name=l14 sig_type=std_logic lab=az2}
C {devices/lab_pin.sym} 160 280 0 1 {name=l15 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 160 250 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=SVPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l17 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} -20 400 0 0 {name=l18 sig_type=std_logic lab=az2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l19 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 20 400 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 400 0 0 {name=SVPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 370 0 1 {name=l21 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 120 400 0 0 {name=l22 sig_type=std_logic lab=az2_b}
C {devices/lab_pin.sym} 160 430 0 1 {name=l23 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 160 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 250 0 0 {name=SONN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 220 0 1 {name=l25 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 260 250 0 0 {name=l26 sig_type=std_logic lab=az2_b}
C {devices/lab_pin.sym} 300 280 0 1 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 250 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 250 0 0 {name=SONP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 220 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 400 250 0 0 {name=l30 sig_type=std_logic lab=az2}
C {devices/lab_pin.sym} 440 280 0 1 {name=l31 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 440 250 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 400 0 0 {name=SVNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 1 {name=l33 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 260 400 0 0 {name=l34 sig_type=std_logic lab=az2}
C {devices/lab_pin.sym} 300 430 0 1 {name=l35 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 300 400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=SVNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 370 0 1 {name=l37 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 400 400 0 0 {name=l38 sig_type=std_logic lab=az2_b}
C {devices/lab_pin.sym} 440 430 0 1 {name=l39 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 440 400 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=S1PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l41 sig_type=std_logic lab=rtop_p}
C {devices/lab_pin.sym} -20 620 0 0 {name=l42 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 650 0 1 {name=l43 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 20 620 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 620 0 0 {name=S1PP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 590 0 1 {name=l45 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 120 620 0 0 {name=l46 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 160 650 0 1 {name=l47 sig_type=std_logic lab=rtop_p}
C {devices/lab_pin.sym} 160 620 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 770 0 0 {name=S2PN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 740 0 1 {name=l49 sig_type=std_logic lab=rtop_p}
C {devices/lab_pin.sym} -20 770 0 0 {name=l50 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l51 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 20 770 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 770 0 0 {name=S2PP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 160 740 0 1 {name=l53 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 120 770 0 0 {name=l54 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 160 800 0 1 {name=l55 sig_type=std_logic lab=rtop_p}
C {devices/lab_pin.sym} 160 770 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 620 0 0 {name=S1NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 590 0 1 {name=l57 sig_type=std_logic lab=rtop_n}
C {devices/lab_pin.sym} 260 620 0 0 {name=l58 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 300 650 0 1 {name=l59 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 300 620 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 620 0 0 {name=S1NP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 590 0 1 {name=l61 sig_type=std_logic lab=vocm}
C {devices/lab_pin.sym} 400 620 0 0 {name=l62 sig_type=std_logic lab=p1_b}
C {devices/lab_pin.sym} 440 650 0 1 {name=l63 sig_type=std_logic lab=rtop_n}
C {devices/lab_pin.sym} 440 620 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 770 0 0 {name=S2NN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 300 740 0 1 {name=l65 sig_type=std_logic lab=rtop_n}
C {devices/lab_pin.sym} 260 770 0 0 {name=l66 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 300 800 0 1 {name=l67 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 300 770 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 770 0 0 {name=S2NP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 440 740 0 1 {name=l69 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 400 770 0 0 {name=l70 sig_type=std_logic lab=p2_b}
C {devices/lab_pin.sym} 440 800 0 1 {name=l71 sig_type=std_logic lab=rtop_n}
C {devices/lab_pin.sym} 440 770 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=S1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 590 0 1 {name=l73 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 580 620 0 0 {name=l74 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 620 650 0 1 {name=l75 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 620 620 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 770 0 0 {name=S2B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 740 0 1 {name=l77 sig_type=std_logic lab=rbot}
C {devices/lab_pin.sym} 580 770 0 0 {name=l78 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 620 800 0 1 {name=l79 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 620 770 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 620 0 0 {name=SAZ l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 590 0 1 {name=l81 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 780 620 0 0 {name=l82 sig_type=std_logic lab=az2}
C {devices/lab_pin.sym} 820 650 0 1 {name=l83 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 820 620 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 770 0 0 {name=SH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 740 0 1 {name=l85 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 780 770 0 0 {name=l86 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 820 800 0 1 {name=l87 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 820 770 0 1 {name=l88 sig_type=std_logic lab=vss}
