v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ms 8u/0.5u: 0.9 kohm on, about 3 nA off at ff_hot with the cmfb; l=0.5u leaks less than 0.13u} 60 -640 0 0 0.2 0.2 {}
T {rh 1.1 kohm rppd: 10 mV at tt, mild common-mode degeneration of the pmos pair} 60 -620 0 0 0.2 0.2 {}
T {self-cascode pmos 8u/1u + 32u/1u: 0.15 uA/um, weak inversion, bottom in triode} -260 -420 0 0 0.2 0.2 {}
T {self-cascode nmos 3u/1u + 48u/1u: top at 0.1 uA/um; 16:1 raises rout about 20 times} -260 -400 0 0 0.2 0.2 {}
T {and keeps 33 mV of saturation at the low output at ff, 85 C, 1.08 V} -260 -380 0 0 0.2 0.2 {}
T {dummies on the opposite output cancel the gate-drain overlap of each top device;} -260 240 0 0 0.2 0.2 {}
T {same device type, so the cancellation follows the overlap after extraction} -260 260 0 0 0.2 0.2 {}
T {mdn 25.2u: 5% over half of mnt, because cgd in saturation exceeds the bare overlap} -260 280 0 0 0.2 0.2 {}
T {ccp 650 fF, ccn 430 fF: gate dividers near 0.78 and 0.75, both gates move together} -260 300 0 0 0.2 0.2 {}
T {foot 24u/2u: five times mrf, deep triode (31 mV at tt) so ntail leaves the nmos stack its headroom} 760 -640 0 0 0.2 0.2 {}
T {mbp 2u/4u: about 1 uA into mbd; mbd 1.2u/2u: narrow, so that mrf and the foot sit in deep triode} 760 -620 0 0 0.2 0.2 {}
T {replica chain at about 1.8 uA at tt (mrp 4u/4u, same l as mbp): mrs copies msf,} 760 -600 0 0 0.2 0.2 {}
T {mrt and mrb copy mnt and mnb at half width, mrf copies the foot at a fifth} 760 -580 0 0 0.2 0.2 {}
T {mrp, mbp and mrf large and the foot deep in triode: ntail moves 2.1 mV (1 sigma) with mismatch at ff, 85 C, 1.08 V} 760 -560 0 0 0.2 0.2 {}
T {msf 5.6u/1.4u follower drives the 1.2 pF of the four nmos gate nodes; drain on pswitch, off in power-down} 760 -540 0 0 0.2 0.2 {}
T {mss 2.4u/2u: twice mbd, about 2 uA} 760 -520 0 0 0.2 0.2 {}
T {gate autozero switches 1.2u, which settle within two cycles at ss_cold; summing-node and hold switches minimum, for low injection} -200 420 0 0 0.2 0.2 {}
T {the nmos gates follow vgn and the summing nodes sit at vss whenever hold is high,} -200 440 0 0 0.2 0.2 {}
T {because az1 and az2 stay high with hold} -200 460 0 0 0.2 0.2 {}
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
C {devices/opin.sym} -400 -160 0 0 {name=p13 lab=vbf}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=MS l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -590 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -560 0 0 {name=l2 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l3 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 200 -560 0 0 {name=RH w=0.5u l=1.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -590 0 0 {name=l5 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l6 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -300 0 0 {name=MPBP l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l7 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l8 sig_type=std_logic lab=pgate_p}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l9 sig_type=std_logic lab=pmid_p}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l10 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -150 0 0 {name=MPTP l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -180 0 1 {name=l11 sig_type=std_logic lab=pmid_p}
C {devices/lab_pin.sym} -220 -150 0 0 {name=l12 sig_type=std_logic lab=pgate_p}
C {devices/lab_pin.sym} -180 -120 0 1 {name=l13 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -180 -150 0 1 {name=l14 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 0 0 0 {name=MNTP l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -220 0 0 0 {name=l16 sig_type=std_logic lab=ngate_p}
C {devices/lab_pin.sym} -180 30 0 1 {name=l17 sig_type=std_logic lab=nmid_p}
C {devices/lab_pin.sym} -180 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 150 0 0 {name=MNBP l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 120 0 1 {name=l19 sig_type=std_logic lab=nmid_p}
C {devices/lab_pin.sym} -220 150 0 0 {name=l20 sig_type=std_logic lab=ngate_p}
C {devices/lab_pin.sym} -180 180 0 1 {name=l21 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} -180 150 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -50 -150 0 0 {name=MDPP l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -30 -180 0 1 {name=l23 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -70 -150 0 0 {name=l24 sig_type=std_logic lab=pgate_p}
C {devices/lab_pin.sym} -30 -120 0 1 {name=l25 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -30 -150 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -50 0 0 0 {name=MDNP l=0.13u w=25.2u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -30 -30 0 1 {name=l27 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -70 0 0 0 {name=l28 sig_type=std_logic lab=ngate_p}
C {devices/lab_pin.sym} -30 30 0 1 {name=l29 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -30 0 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -350 -150 0 0 {name=CCPP model=cap_cmim w=20.76u l=20.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -350 -180 0 1 {name=l31 sig_type=std_logic lab=pgate_p}
C {devices/lab_pin.sym} -350 -120 0 1 {name=l32 sig_type=std_logic lab=sump}
C {sg13g2_pr/cap_cmim.sym} -350 0 0 0 {name=CCNP model=cap_cmim w=16.88u l=16.88u m=1 spiceprefix=X}
C {devices/lab_pin.sym} -350 -30 0 1 {name=l33 sig_type=std_logic lab=ngate_p}
C {devices/lab_pin.sym} -350 30 0 1 {name=l34 sig_type=std_logic lab=sump}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=MPBN l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l35 sig_type=std_logic lab=ptail}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l36 sig_type=std_logic lab=pgate_n}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l37 sig_type=std_logic lab=pmid_n}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l38 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MPTN l=1u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l39 sig_type=std_logic lab=pmid_n}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l40 sig_type=std_logic lab=pgate_n}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l41 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l42 sig_type=std_logic lab=ptail}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNTN l=1u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l43 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l44 sig_type=std_logic lab=ngate_n}
C {devices/lab_pin.sym} 320 30 0 1 {name=l45 sig_type=std_logic lab=nmid_n}
C {devices/lab_pin.sym} 320 0 0 1 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MNBN l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l47 sig_type=std_logic lab=nmid_n}
C {devices/lab_pin.sym} 280 150 0 0 {name=l48 sig_type=std_logic lab=ngate_n}
C {devices/lab_pin.sym} 320 180 0 1 {name=l49 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 320 150 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 -150 0 0 {name=MDPN l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l51 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l52 sig_type=std_logic lab=pgate_n}
C {devices/lab_pin.sym} 470 -120 0 1 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 0 0 0 {name=MDNN l=0.13u w=25.2u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -30 0 1 {name=l55 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 430 0 0 0 {name=l56 sig_type=std_logic lab=ngate_n}
C {devices/lab_pin.sym} 470 30 0 1 {name=l57 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 470 0 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 150 -150 0 0 {name=CCPN model=cap_cmim w=20.76u l=20.76u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -180 0 1 {name=l59 sig_type=std_logic lab=pgate_n}
C {devices/lab_pin.sym} 150 -120 0 1 {name=l60 sig_type=std_logic lab=sumn}
C {sg13g2_pr/cap_cmim.sym} 150 0 0 0 {name=CCNN model=cap_cmim w=16.88u l=16.88u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 -30 0 1 {name=l61 sig_type=std_logic lab=ngate_n}
C {devices/lab_pin.sym} 150 30 0 1 {name=l62 sig_type=std_logic lab=sumn}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MF l=2u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 1 {name=l63 sig_type=std_logic lab=ntail}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l64 sig_type=std_logic lab=vcmfb}
C {devices/lab_pin.sym} 820 -270 0 1 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -450 0 0 {name=MBP l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l68 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l69 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -300 0 0 {name=MBD l=2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l71 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l72 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l73 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -450 0 0 {name=MRP l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l76 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l77 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=MRS l=1.4u w=5.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l79 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l80 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l81 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -150 0 0 {name=MRT l=1u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=l83 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=l84 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=l85 sig_type=std_logic lab=rep_mid}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MRB l=1u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l87 sig_type=std_logic lab=rep_mid}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l88 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l89 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MRF l=2u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l91 sig_type=std_logic lab=rep_tail}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l92 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=MSF l=1.4u w=5.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l95 sig_type=std_logic lab=pswitch}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l96 sig_type=std_logic lab=rep_top}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l97 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -150 0 0 {name=MSS l=2u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l99 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l100 sig_type=std_logic lab=vbf}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 560 0 0 {name=SAPN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 530 0 1 {name=l103 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -220 560 0 0 {name=l104 sig_type=std_logic lab=az1}
C {devices/lab_pin.sym} -180 590 0 1 {name=l105 sig_type=std_logic lab=pgate_p}
C {devices/lab_pin.sym} -180 560 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 560 0 0 {name=SAPP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 530 0 1 {name=l107 sig_type=std_logic lab=pgate_p}
C {devices/lab_pin.sym} -80 560 0 0 {name=l108 sig_type=std_logic lab=az1_b}
C {devices/lab_pin.sym} -40 590 0 1 {name=l109 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -40 560 0 1 {name=l110 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 560 0 0 {name=SANN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 530 0 1 {name=l111 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 80 560 0 0 {name=l112 sig_type=std_logic lab=az1}
C {devices/lab_pin.sym} 120 590 0 1 {name=l113 sig_type=std_logic lab=pgate_n}
C {devices/lab_pin.sym} 120 560 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 560 0 0 {name=SANP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 260 530 0 1 {name=l115 sig_type=std_logic lab=pgate_n}
C {devices/lab_pin.sym} 220 560 0 0 {name=l116 sig_type=std_logic lab=az1_b}
C {devices/lab_pin.sym} 260 590 0 1 {name=l117 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 260 560 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 560 0 0 {name=SGP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 530 0 1 {name=l119 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 380 560 0 0 {name=l120 sig_type=std_logic lab=az1}
C {devices/lab_pin.sym} 420 590 0 1 {name=l121 sig_type=std_logic lab=ngate_p}
C {devices/lab_pin.sym} 420 560 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 560 0 0 {name=SGN l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 530 0 1 {name=l123 sig_type=std_logic lab=vgn}
C {devices/lab_pin.sym} 520 560 0 0 {name=l124 sig_type=std_logic lab=az1}
C {devices/lab_pin.sym} 560 590 0 1 {name=l125 sig_type=std_logic lab=ngate_n}
C {devices/lab_pin.sym} 560 560 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 720 0 0 {name=SZP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 690 0 1 {name=l127 sig_type=std_logic lab=sump}
C {devices/lab_pin.sym} -220 720 0 0 {name=l128 sig_type=std_logic lab=az2}
C {devices/lab_pin.sym} -180 750 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 720 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 720 0 0 {name=SZN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 690 0 1 {name=l131 sig_type=std_logic lab=sumn}
C {devices/lab_pin.sym} -80 720 0 0 {name=l132 sig_type=std_logic lab=az2}
C {devices/lab_pin.sym} -40 750 0 1 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -40 720 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=SHP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 690 0 1 {name=l135 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 80 720 0 0 {name=l136 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 120 750 0 1 {name=l137 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 720 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 720 0 0 {name=SHN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 690 0 1 {name=l139 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 720 0 0 {name=l140 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 260 750 0 1 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 720 0 1 {name=l142 sig_type=std_logic lab=vss}
