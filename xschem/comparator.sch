v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c1, c2 cmim 5.2u x 5.2u: 41 fF a side, top plate on the latch side} 60 -400 0 0 0.2 0.2 {}
T {outer switches l=0.5u, 15 kohm at 0.6 V at ss_cold: with weak switches} 60 280 0 0 0.2 0.2 {}
T {the common-mode kickback turned into a threshold-dependent offset of up to 55 mV} 60 300 0 0 0.2 0.2 {}
T {m13 0.3u/1u: slow tail edge keeps the common-mode kickback small} 1060 -440 0 0 0.2 0.2 {}
T {m14, m15 pmos 2u/0.3u: latch-side common mode is 0.3 to 0.6 V} 1060 -420 0 0 0.2 0.2 {}
T {c10 200 fF on vth: the 41 fF sampling capacitor would otherwise switch onto a pin of a few fF} 1900 180 0 0 0.2 0.2 {}
T {o2 high sets pass (inp > inn); o1 high or clr clears it} 1900 -440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=vth}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=vref}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=vocm}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=samp}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=samp_b}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=samd}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=samd_b}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=strb}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=clr}
C {devices/opin.sym} -400 -140 0 0 {name=p14 lab=pass}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=C1 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 100 -270 0 0 {name=l2 lab=ap}
C {sg13g2_pr/cap_cmim.sym} 300 -300 0 0 {name=C2 model=cap_cmim w=5.2u l=5.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -330 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l4 lab=an}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -120 0 0 {name=M1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l5 lab=inp}
C {devices/lab_pin.sym} 80 -120 0 0 {name=l6 lab=samp}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l7 lab=vocm}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -120 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l9 lab=inp}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l10 lab=samp_b}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l11 lab=vocm}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -120 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l13 lab=inn}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l14 lab=samp}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l15 lab=vocm}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -120 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l17 lab=inn}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l18 lab=samp_b}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l19 lab=vocm}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 40 0 0 {name=M5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 10 0 1 {name=l21 lab=ap}
C {devices/lab_pin.sym} 80 40 0 0 {name=l22 lab=samd}
C {devices/lab_pin.sym} 120 70 0 1 {name=l23 lab=vth}
C {devices/lab_pin.sym} 120 40 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 40 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l25 lab=ap}
C {devices/lab_pin.sym} 280 40 0 0 {name=l26 lab=samd_b}
C {devices/lab_pin.sym} 320 10 0 1 {name=l27 lab=vth}
C {devices/lab_pin.sym} 320 40 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 40 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 10 0 1 {name=l29 lab=an}
C {devices/lab_pin.sym} 480 40 0 0 {name=l30 lab=samd}
C {devices/lab_pin.sym} 520 70 0 1 {name=l31 lab=vref}
C {devices/lab_pin.sym} 520 40 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 40 0 0 {name=M8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 70 0 1 {name=l33 lab=an}
C {devices/lab_pin.sym} 680 40 0 0 {name=l34 lab=samd_b}
C {devices/lab_pin.sym} 720 10 0 1 {name=l35 lab=vref}
C {devices/lab_pin.sym} 720 40 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l37 lab=ap}
C {devices/lab_pin.sym} 80 200 0 0 {name=l38 lab=samd_b}
C {devices/lab_pin.sym} 120 230 0 1 {name=l39 lab=outp}
C {devices/lab_pin.sym} 120 200 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l41 lab=ap}
C {devices/lab_pin.sym} 280 200 0 0 {name=l42 lab=samd}
C {devices/lab_pin.sym} 320 170 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 320 200 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 1 {name=l45 lab=an}
C {devices/lab_pin.sym} 480 200 0 0 {name=l46 lab=samd_b}
C {devices/lab_pin.sym} 520 230 0 1 {name=l47 lab=outn}
C {devices/lab_pin.sym} 520 200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 230 0 1 {name=l49 lab=an}
C {devices/lab_pin.sym} 680 200 0 0 {name=l50 lab=samd}
C {devices/lab_pin.sym} 720 170 0 1 {name=l51 lab=outn}
C {devices/lab_pin.sym} 720 200 0 1 {name=l52 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -400 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 960 -400 0 0 {name=l53 lab=strb}
C {devices/lab_pin.sym} 1040 -400 0 1 {name=l54 lab=strbb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M13 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l55 lab=tail}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l56 lab=strbb}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -180 0 0 {name=M14 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l59 lab=d1}
C {devices/lab_pin.sym} 1080 -180 0 0 {name=l60 lab=inp}
C {devices/lab_pin.sym} 1120 -210 0 1 {name=l61 lab=tail}
C {devices/lab_pin.sym} 1120 -180 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -180 0 0 {name=M15 l=0.3u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -150 0 1 {name=l63 lab=d2}
C {devices/lab_pin.sym} 1280 -180 0 0 {name=l64 lab=inn}
C {devices/lab_pin.sym} 1320 -210 0 1 {name=l65 lab=tail}
C {devices/lab_pin.sym} 1320 -180 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -60 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l67 lab=o1}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l68 lab=o2}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l69 lab=d1}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -60 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l71 lab=o2}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l72 lab=o1}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l73 lab=d2}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l75 lab=o1}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l76 lab=o2}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 80 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 50 0 1 {name=l79 lab=o2}
C {devices/lab_pin.sym} 1280 80 0 0 {name=l80 lab=o1}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1320 80 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -180 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -210 0 1 {name=l83 lab=d1}
C {devices/lab_pin.sym} 1480 -180 0 0 {name=l84 lab=strbb}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -180 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -210 0 1 {name=l87 lab=d2}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l88 lab=strbb}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l90 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -60 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l91 lab=o1}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l92 lab=strbb}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l94 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -60 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l95 lab=o2}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l96 lab=strbb}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l98 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1950 -300 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1910 -300 0 0 {name=l99 lab=o1}
C {devices/lab_pin.sym} 1990 -300 0 1 {name=l100 lab=lt}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1950 -200 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1910 -200 0 0 {name=l101 lab=o2}
C {devices/lab_pin.sym} 1990 -200 0 1 {name=l102 lab=gt}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1950 -100 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1910 -100 0 0 {name=l103 lab=clr}
C {devices/lab_pin.sym} 1990 -100 0 1 {name=l104 lab=clrb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 -300 0 0 {name=x5 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2140 -320 0 0 {name=l105 lab=gt}
C {devices/lab_pin.sym} 2140 -280 0 0 {name=l106 lab=qb}
C {devices/lab_pin.sym} 2260 -300 0 1 {name=l107 lab=q}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2200 -120 0 0 {name=x6 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2140 -160 0 0 {name=l108 lab=lt}
C {devices/lab_pin.sym} 2140 -120 0 0 {name=l109 lab=clrb}
C {devices/lab_pin.sym} 2140 -80 0 0 {name=l110 lab=q}
C {devices/lab_pin.sym} 2260 -120 0 1 {name=l111 lab=qb}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2450 -300 0 0 {name=x7 VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 2410 -300 0 0 {name=l112 lab=q}
C {devices/lab_pin.sym} 2490 -300 0 1 {name=l113 lab=pass}
C {sg13g2_pr/cap_cpara.sym} 1900 100 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1900 70 0 0 {name=l114 lab=outp}
C {devices/lab_pin.sym} 1900 130 0 0 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 100 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l116 lab=outn}
C {devices/lab_pin.sym} 2000 130 0 0 {name=l117 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 100 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l118 lab=vth}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l119 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 100 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l120 lab=vref}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l121 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2300 100 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2300 70 0 0 {name=l122 lab=pass}
C {devices/lab_pin.sym} 2300 130 0 0 {name=l123 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 100 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2400 70 0 0 {name=l124 lab=inp}
C {devices/lab_pin.sym} 2400 130 0 0 {name=l125 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2500 100 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2500 70 0 0 {name=l126 lab=inn}
C {devices/lab_pin.sym} 2500 130 0 0 {name=l127 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2600 100 0 0 {name=C10 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 70 0 0 {name=l128 lab=vth}
C {devices/lab_pin.sym} 2600 130 0 0 {name=l129 lab=vss}
