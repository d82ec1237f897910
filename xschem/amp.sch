v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {head 12u/2u: 12x the vbp diode, 10 ua at tt} 60 -340 0 0 0.25 0.25 {}
T {foot 5.1u/2u: carries the head current at vcmfb = vbn (tt)} 60 540 0 0 0.25 0.25 {}
T {self-cascode 8u/1u + 16u/1u: rout held at 0.2 v of vds} 100 -120 0 0 0.25 0.25 {}
T {self-cascode 3u/1u + 16u/1u: vgs leaves the foot 0.17 v at tt} 100 200 0 0 0.25 0.25 {}
T {cc 700 ff: 3x the gate capacitance} -620 110 0 0 0.25 0.25 {}
T {minimum switches: low charge injection} -200 920 0 0 0.25 0.25 {}
T {estimated wire loads} 1100 360 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=vcmfb}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=sump}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=sumn}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -400 -260 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=az1}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=az1_b}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=az2}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=hold}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MH l=2u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l1 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MF l=2u w=5.1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l5 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} -20 500 0 0 {name=l6 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 20 530 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=MP1P l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l9 sig_type=std_logic lab=pmid_p}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l10 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l11 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l12 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -30 0 0 {name=MP2P l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 0 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -220 -30 0 0 {name=l14 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -180 -60 0 1 {name=l15 sig_type=std_logic lab=pmid_p}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l16 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 120 0 0 {name=MN2P l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 1 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -220 120 0 0 {name=l18 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -180 150 0 1 {name=l19 sig_type=std_logic lab=nmid_p}
C {devices/lab_pin.sym} -180 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 240 0 0 {name=MN1P l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 210 0 1 {name=l21 sig_type=std_logic lab=nmid_p}
C {devices/lab_pin.sym} -220 240 0 0 {name=l22 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -180 270 0 1 {name=l23 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} -180 240 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MP1N l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l25 sig_type=std_logic lab=pmid_n}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l26 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l27 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l28 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -30 0 0 {name=MP2N l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 0 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l30 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l31 sig_type=std_logic lab=pmid_n}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l32 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 120 0 0 {name=MN2N l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 90 0 1 {name=l33 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 120 0 0 {name=l34 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 150 0 1 {name=l35 sig_type=std_logic lab=nmid_n}
C {devices/lab_pin.sym} 320 120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 240 0 0 {name=MN1N l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 1 {name=l37 sig_type=std_logic lab=nmid_n}
C {devices/lab_pin.sym} 280 240 0 0 {name=l38 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 270 0 1 {name=l39 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 320 240 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -500 60 0 0 {name=CCP model=cap_cmim w=21.55u l=21.55u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 30 0 1 {name=l41 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -500 90 0 1 {name=l42 sig_type=std_logic lab=sump}
C {sg13g2_pr/cap_cmim.sym} 800 60 0 0 {name=CCN model=cap_cmim w=21.55u l=21.55u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 30 0 1 {name=l43 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 800 90 0 1 {name=l44 sig_type=std_logic lab=sumn}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 700 0 0 {name=SAPN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 670 0 1 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -220 700 0 0 {name=l46 sig_type=std_logic lab=az1}
C {devices/lab_pin.sym} -180 730 0 1 {name=l47 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -180 700 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 700 0 0 {name=SAPP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 730 0 1 {name=l49 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -80 700 0 0 {name=l50 sig_type=std_logic lab=az1_b}
C {devices/lab_pin.sym} -40 670 0 1 {name=l51 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} -40 700 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=SANN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 1 {name=l53 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 700 0 0 {name=l54 sig_type=std_logic lab=az1}
C {devices/lab_pin.sym} 320 730 0 1 {name=l55 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 320 700 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 700 0 0 {name=SANP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 460 730 0 1 {name=l57 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 700 0 0 {name=l58 sig_type=std_logic lab=az1_b}
C {devices/lab_pin.sym} 460 670 0 1 {name=l59 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 460 700 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 850 0 0 {name=SZP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 820 0 1 {name=l61 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} -220 850 0 0 {name=l62 sig_type=std_logic lab=az2}
C {devices/lab_pin.sym} -180 880 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 850 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=SZN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l65 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} -20 850 0 0 {name=l66 sig_type=std_logic lab=az2}
C {devices/lab_pin.sym} 20 880 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 850 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 850 0 0 {name=SHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 820 0 1 {name=l69 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 850 0 0 {name=l70 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 880 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 850 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 850 0 0 {name=SHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 820 0 1 {name=l73 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 480 850 0 0 {name=l74 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 520 880 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 850 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 300 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l77 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1180 300 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1180 270 0 1 {name=l79 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1180 330 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 300 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1260 270 0 1 {name=l81 sig_type=std_logic lab=gp}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 300 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1340 270 0 1 {name=l83 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 1340 330 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1420 300 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 1 {name=l85 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} 1420 330 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1500 270 0 1 {name=l87 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} 1500 330 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1580 300 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l89 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 1580 330 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 300 0 0 {name=CW8 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1660 270 0 1 {name=l91 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 1660 330 0 1 {name=l92 sig_type=std_logic lab=vss}
