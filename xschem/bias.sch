v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {beta multiplier: m3, m4 l=2u mirror; m7 is the vbn diode, m3 the vbp diode, 1 uA each at tt} 60 -420 0 0 0.2 0.2 {}
T {m6 w=2u: k=4 as one wide device, smaller corner spread than four units} 60 -400 0 0 0.2 0.2 {}
T {r1 0.5u x 183u rppd: sets 1 uA at tt} 160 120 0 0 0.2 0.2 {}
T {m5 opens m6 in power-down: m6 leaks 16 nA at ff_hot otherwise} 60 160 0 0 0.2 0.2 {}
T {start-up latch: x high pulls vbp down through m10;} 680 -440 0 0 0.2 0.2 {}
T {vbn rising flips it (x low, z high) and it then draws no current} 680 -420 0 0 0.2 0.2 {}
T {m18: gate cap holds z low while vdd ramps, so the latch starts armed} 1060 140 0 0 0.2 0.2 {}
T {m13 weak, m14 strong: m14 must win at every corner} 860 20 0 0 0.2 0.2 {}
T {divider of two equal rppd halves, vocm = vdd/2, 200 kohm (6 uA), settles 2 pF in 0.5 us} 1460 -420 0 0 0.2 0.2 {}
T {m19 l=0.5u: low leakage; r2 trimmed for its 2 kohm} 1460 -400 0 0 0.2 0.2 {}
T {power-down nmos switches l=0.13u: long nmos leak more here} 60 200 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vocm}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=M1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -180 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -210 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} -220 -180 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -300 0 0 {name=M3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l9 lab=vbp}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 120 -330 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l13 lab=vbn}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -180 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -210 0 1 {name=l17 lab=vbp}
C {devices/lab_pin.sym} 80 -180 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l19 lab=nd2}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -60 0 0 {name=M6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l21 lab=nd2}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l22 lab=vbn}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l23 lab=ns}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -60 0 0 {name=M7 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l25 lab=vbn}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l26 lab=vbn}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 120 80 0 0 {name=R1 w=0.5u l=183u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 120 50 0 0 {name=l29 lab=ns}
C {devices/lab_pin.sym} 120 110 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 1 {name=l31 lab=vbp}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l35 lab=vbn}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l36 lab=enb}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -180 0 0 {name=M10 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -210 0 1 {name=l39 lab=vbp}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l40 lab=x}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l41 lab=nse}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l43 lab=nse}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l44 lab=en}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 720 -60 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M12 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l47 lab=sx}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 920 -330 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -180 0 0 {name=M13 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l51 lab=x}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l52 lab=z}
C {devices/lab_pin.sym} 920 -210 0 1 {name=l53 lab=sx}
C {devices/lab_pin.sym} 920 -180 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -60 0 0 {name=M14 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l55 lab=x}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l56 lab=vbn}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -300 0 0 {name=M15 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l59 lab=z}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -60 0 0 {name=M16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l63 lab=z}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l64 lab=x}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 1120 -60 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -60 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -90 0 1 {name=l67 lab=z}
C {devices/lab_pin.sym} 1280 -60 0 0 {name=l68 lab=enb}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1320 -60 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=M18 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1080 80 0 0 {name=l72 lab=z}
C {devices/lab_pin.sym} 1120 110 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=M19 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -270 0 1 {name=l75 lab=dt}
C {devices/lab_pin.sym} 1480 -300 0 0 {name=l76 lab=enb}
C {devices/lab_pin.sym} 1520 -330 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/rppd.sym} 1520 -180 0 0 {name=R2 w=0.5u l=190.85u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 -210 0 0 {name=l79 lab=dt}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l80 lab=vocm}
C {sg13g2_pr/rppd.sym} 1520 -60 0 0 {name=R3 w=0.5u l=194.45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1520 -90 0 0 {name=l81 lab=vocm}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -60 0 0 {name=M20 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -90 0 1 {name=l83 lab=vocm}
C {devices/lab_pin.sym} 1680 -60 0 0 {name=l84 lab=enb}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1720 -60 0 1 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -300 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -330 0 0 {name=l87 lab=vbp}
C {devices/lab_pin.sym} 1900 -270 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -180 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -210 0 0 {name=l89 lab=vbn}
C {devices/lab_pin.sym} 1900 -150 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -60 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1900 -90 0 0 {name=l91 lab=vocm}
C {devices/lab_pin.sym} 1900 -30 0 0 {name=l92 lab=vss}
