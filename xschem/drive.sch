v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {three rc taps on one line: 0, lag, lag + dead, 2 lag + dead
rppd over a 50 ff cap_cmim: about 2, 4.4 and 2 ns at tt, 1.6 / 3.6 / 1.6 at ff_hot
and far fewer edges and less current than a chain of delay cells
and2: hold stops the line, p2 and p2d rest high in power-down} 120 -420 0 0 0.2 0.2 {}
T {nand/nor per phase, inverter for the true rail
inv_2 on p1d: four gates and the port} 520 -420 0 0 0.2 0.2 {}
T {input-plate gates only toggle when take is high} 920 -420 0 0 0.2 0.2 {}
T {late = lag tap: latches pass az1 and samp 2 ns after the edge
hold opens both latches in power-down} 2520 -420 0 0 0.2 0.2 {}
T {wire loads: estimated, removed once drawn} 3000 -100 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -120 0 0 {name=p4 lab=hold}
C {devices/ipin.sym} -400 -100 0 0 {name=p5 lab=pre}
C {devices/ipin.sym} -400 -80 0 0 {name=p6 lab=az}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=sel0}
C {devices/ipin.sym} -400 -40 0 0 {name=p8 lab=sel1}
C {devices/ipin.sym} -400 -20 0 0 {name=p9 lab=sel2}
C {devices/ipin.sym} -400 0 0 0 {name=p10 lab=sel3}
C {devices/ipin.sym} -400 20 0 0 {name=p11 lab=sel4}
C {devices/ipin.sym} -400 40 0 0 {name=p12 lab=sel5}
C {devices/ipin.sym} -400 60 0 0 {name=p13 lab=sel6}
C {devices/ipin.sym} -400 80 0 0 {name=p14 lab=sel7}
C {devices/ipin.sym} -400 100 0 0 {name=p15 lab=sel8}
C {devices/ipin.sym} -400 120 0 0 {name=p16 lab=neg}
C {devices/ipin.sym} -400 140 0 0 {name=p17 lab=take}
C {devices/ipin.sym} -400 160 0 0 {name=p18 lab=xfer}
C {devices/ipin.sym} -400 180 0 0 {name=p19 lab=samp}
C {devices/ipin.sym} -400 200 0 0 {name=p20 lab=strobe}
C {devices/ipin.sym} -400 220 0 0 {name=p21 lab=clr_in}
C {devices/opin.sym} -300 -140 0 0 {name=p22 lab=p1}
C {devices/opin.sym} -300 -120 0 0 {name=p23 lab=p1_b}
C {devices/opin.sym} -300 -100 0 0 {name=p24 lab=p1d}
C {devices/opin.sym} -300 -80 0 0 {name=p25 lab=p1d_b}
C {devices/opin.sym} -300 -60 0 0 {name=p26 lab=p2}
C {devices/opin.sym} -300 -40 0 0 {name=p27 lab=p2_b}
C {devices/opin.sym} -300 -20 0 0 {name=p28 lab=p2d}
C {devices/opin.sym} -300 0 0 0 {name=p29 lab=p2d_b}
C {devices/opin.sym} -300 20 0 0 {name=p30 lab=az1}
C {devices/opin.sym} -300 40 0 0 {name=p31 lab=az1_b}
C {devices/opin.sym} -300 60 0 0 {name=p32 lab=az2}
C {devices/opin.sym} -300 80 0 0 {name=p33 lab=az2_b}
C {devices/opin.sym} -300 100 0 0 {name=p34 lab=holdo}
C {devices/opin.sym} -300 120 0 0 {name=p35 lab=preo}
C {devices/opin.sym} -300 140 0 0 {name=p36 lab=pre_b}
C {devices/opin.sym} -300 160 0 0 {name=p37 lab=sampo}
C {devices/opin.sym} -300 180 0 0 {name=p38 lab=samp_b}
C {devices/opin.sym} -300 200 0 0 {name=p39 lab=samd}
C {devices/opin.sym} -300 220 0 0 {name=p40 lab=samd_b}
C {devices/opin.sym} -300 240 0 0 {name=p41 lab=strb}
C {devices/opin.sym} -300 260 0 0 {name=p42 lab=clr}
C {devices/opin.sym} -300 280 0 0 {name=p43 lab=pa0}
C {devices/opin.sym} -300 300 0 0 {name=p44 lab=pa1}
C {devices/opin.sym} -300 320 0 0 {name=p45 lab=pa2}
C {devices/opin.sym} -300 340 0 0 {name=p46 lab=pa3}
C {devices/opin.sym} -300 360 0 0 {name=p47 lab=pa4}
C {devices/opin.sym} -300 380 0 0 {name=p48 lab=pa5}
C {devices/opin.sym} -300 400 0 0 {name=p49 lab=pa6}
C {devices/opin.sym} -300 420 0 0 {name=p50 lab=pa7}
C {devices/opin.sym} -300 440 0 0 {name=p51 lab=pa8}
C {devices/opin.sym} -300 460 0 0 {name=p52 lab=pa0_b}
C {devices/opin.sym} -300 480 0 0 {name=p53 lab=pa1_b}
C {devices/opin.sym} -300 500 0 0 {name=p54 lab=pa2_b}
C {devices/opin.sym} -300 520 0 0 {name=p55 lab=pa3_b}
C {devices/opin.sym} -300 540 0 0 {name=p56 lab=pa4_b}
C {devices/opin.sym} -300 560 0 0 {name=p57 lab=pa5_b}
C {devices/opin.sym} -300 580 0 0 {name=p58 lab=pa6_b}
C {devices/opin.sym} -300 600 0 0 {name=p59 lab=pa7_b}
C {devices/opin.sym} -300 620 0 0 {name=p60 lab=pa8_b}
C {devices/opin.sym} -300 640 0 0 {name=p61 lab=pb0}
C {devices/opin.sym} -300 660 0 0 {name=p62 lab=pb1}
C {devices/opin.sym} -300 680 0 0 {name=p63 lab=pb2}
C {devices/opin.sym} -300 700 0 0 {name=p64 lab=pb3}
C {devices/opin.sym} -300 720 0 0 {name=p65 lab=pb4}
C {devices/opin.sym} -300 740 0 0 {name=p66 lab=pb5}
C {devices/opin.sym} -300 760 0 0 {name=p67 lab=pb6}
C {devices/opin.sym} -300 780 0 0 {name=p68 lab=pb7}
C {devices/opin.sym} -300 800 0 0 {name=p69 lab=pb8}
C {devices/opin.sym} -300 820 0 0 {name=p70 lab=pb0_b}
C {devices/opin.sym} -300 840 0 0 {name=p71 lab=pb1_b}
C {devices/opin.sym} -300 860 0 0 {name=p72 lab=pb2_b}
C {devices/opin.sym} -300 880 0 0 {name=p73 lab=pb3_b}
C {devices/opin.sym} -300 900 0 0 {name=p74 lab=pb4_b}
C {devices/opin.sym} -300 920 0 0 {name=p75 lab=pb5_b}
C {devices/opin.sym} -300 940 0 0 {name=p76 lab=pb6_b}
C {devices/opin.sym} -300 960 0 0 {name=p77 lab=pb7_b}
C {devices/opin.sym} -300 980 0 0 {name=p78 lab=pb8_b}
C {devices/opin.sym} -300 1000 0 0 {name=p79 lab=ra}
C {devices/opin.sym} -300 1020 0 0 {name=p80 lab=ra_b}
C {devices/opin.sym} -300 1040 0 0 {name=p81 lab=rb}
C {devices/opin.sym} -300 1060 0 0 {name=p82 lab=rb_b}
C {devices/opin.sym} -300 1080 0 0 {name=p83 lab=sh}
C {devices/opin.sym} -300 1100 0 0 {name=p84 lab=sh_b}
C {devices/opin.sym} -300 1120 0 0 {name=p85 lab=bs}
C {devices/opin.sym} -300 1140 0 0 {name=p86 lab=bt}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 200 -300 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 160 -300 0 0 {name=l1 lab=hold}
C {devices/lab_pin.sym} 240 -300 0 1 {name=l2 lab=hold_b}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 200 -220 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 140 -240 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l4 lab=hold_b}
C {devices/lab_pin.sym} 260 -220 0 1 {name=l5 lab=t0}
C {sg13g2_pr/rppd.sym} 200 -120 0 0 {name=RD1 w=0.5u l=84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -150 0 0 {name=lr1a lab=t0}
C {devices/lab_pin.sym} 200 -90 0 0 {name=lr1b lab=rc1}
C {sg13g2_pr/cap_cmim.sym} 280 -120 0 0 {name=CD1 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 -150 0 0 {name=lc1a lab=rc1}
C {devices/lab_pin.sym} 280 -90 0 0 {name=lc1b lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -120 0 0 {name=xd1a VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 -120 0 0 {name=li1a lab=rc1}
C {devices/lab_pin.sym} 440 -120 0 1 {name=li1b lab=rc1_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 -60 0 0 {name=xd1b VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 -60 0 0 {name=li1c lab=rc1_b}
C {devices/lab_pin.sym} 440 -60 0 1 {name=li1d lab=t6}
C {sg13g2_pr/rppd.sym} 200 60 0 0 {name=RD2 w=0.5u l=175u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 30 0 0 {name=lr2a lab=t6}
C {devices/lab_pin.sym} 200 90 0 0 {name=lr2b lab=rc2}
C {sg13g2_pr/cap_cmim.sym} 280 60 0 0 {name=CD2 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 0 {name=lc2a lab=rc2}
C {devices/lab_pin.sym} 280 90 0 0 {name=lc2b lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 60 0 0 {name=xd2a VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 60 0 0 {name=li2a lab=rc2}
C {devices/lab_pin.sym} 440 60 0 1 {name=li2b lab=rc2_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 120 0 0 {name=xd2b VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 120 0 0 {name=li2c lab=rc2_b}
C {devices/lab_pin.sym} 440 120 0 1 {name=li2d lab=t17}
C {sg13g2_pr/rppd.sym} 200 240 0 0 {name=RD3 w=0.5u l=84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 210 0 0 {name=lr3a lab=t17}
C {devices/lab_pin.sym} 200 270 0 0 {name=lr3b lab=rc3}
C {sg13g2_pr/cap_cmim.sym} 280 240 0 0 {name=CD3 model=cap_cmim w=5.72u l=5.72u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 0 {name=lc3a lab=rc3}
C {devices/lab_pin.sym} 280 270 0 0 {name=lc3b lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 240 0 0 {name=xd3a VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 240 0 0 {name=li3a lab=rc3}
C {devices/lab_pin.sym} 440 240 0 1 {name=li3b lab=rc3_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 300 0 0 {name=xd3b VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 360 300 0 0 {name=li3c lab=rc3_b}
C {devices/lab_pin.sym} 440 300 0 1 {name=li3d lab=t23}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 -300 0 0 {name=x26 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 540 -320 0 0 {name=l52 lab=t0}
C {devices/lab_pin.sym} 540 -280 0 0 {name=l53 lab=t17}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l54 lab=p1_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -160 0 0 {name=x27 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 -160 0 0 {name=l55 lab=p1_b}
C {devices/lab_pin.sym} 640 -160 0 1 {name=l56 lab=p1}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 -20 0 0 {name=x28 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 -20 0 0 {name=l57 lab=p1_b}
C {devices/lab_pin.sym} 640 -20 0 1 {name=l58 lab=bs}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 600 120 0 0 {name=x29 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 540 100 0 0 {name=l59 lab=t6}
C {devices/lab_pin.sym} 540 140 0 0 {name=l60 lab=t23}
C {devices/lab_pin.sym} 660 120 0 1 {name=l61 lab=p1d_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 260 0 0 {name=x30 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 260 0 0 {name=l62 lab=p1d_b}
C {devices/lab_pin.sym} 640 260 0 1 {name=l63 lab=p1d}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 400 0 0 {name=x31 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 540 380 0 0 {name=l64 lab=t0}
C {devices/lab_pin.sym} 540 420 0 0 {name=l65 lab=t17}
C {devices/lab_pin.sym} 660 400 0 1 {name=l66 lab=p2}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 540 0 0 {name=x32 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 540 0 0 {name=l67 lab=p2}
C {devices/lab_pin.sym} 640 540 0 1 {name=l68 lab=p2_b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 680 0 0 {name=x33 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 540 660 0 0 {name=l69 lab=t6}
C {devices/lab_pin.sym} 540 700 0 0 {name=l70 lab=t23}
C {devices/lab_pin.sym} 660 680 0 1 {name=l71 lab=p2d}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 820 0 0 {name=x34 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 820 0 0 {name=l72 lab=p2d}
C {devices/lab_pin.sym} 640 820 0 1 {name=l73 lab=p2d_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 -300 0 0 {name=x35 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 960 -300 0 0 {name=l74 lab=neg}
C {devices/lab_pin.sym} 1040 -300 0 1 {name=l75 lab=neg_b}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1000 -160 0 0 {name=x36 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 940 -200 0 0 {name=l76 lab=p1d}
C {devices/lab_pin.sym} 940 -160 0 0 {name=l77 lab=take}
C {devices/lab_pin.sym} 940 -120 0 0 {name=l78 lab=neg_b}
C {devices/lab_pin.sym} 1060 -160 0 1 {name=l79 lab=gate_a}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1000 -20 0 0 {name=x37 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 940 -60 0 0 {name=l80 lab=p1d}
C {devices/lab_pin.sym} 940 -20 0 0 {name=l81 lab=take}
C {devices/lab_pin.sym} 940 20 0 0 {name=l82 lab=neg}
C {devices/lab_pin.sym} 1060 -20 0 1 {name=l83 lab=gate_b}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 120 0 0 {name=x38 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 940 80 0 0 {name=l84 lab=p1d}
C {devices/lab_pin.sym} 940 120 0 0 {name=l85 lab=take}
C {devices/lab_pin.sym} 940 160 0 0 {name=l86 lab=neg}
C {devices/lab_pin.sym} 1060 120 0 1 {name=l87 lab=ra_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 260 0 0 {name=x39 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 960 260 0 0 {name=l88 lab=ra_b}
C {devices/lab_pin.sym} 1040 260 0 1 {name=l89 lab=ra}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1000 400 0 0 {name=x40 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 940 360 0 0 {name=l90 lab=p1d}
C {devices/lab_pin.sym} 940 400 0 0 {name=l91 lab=take}
C {devices/lab_pin.sym} 940 440 0 0 {name=l92 lab=neg_b}
C {devices/lab_pin.sym} 1060 400 0 1 {name=l93 lab=rb_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 540 0 0 {name=x41 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 960 540 0 0 {name=l94 lab=rb_b}
C {devices/lab_pin.sym} 1040 540 0 1 {name=l95 lab=rb}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1000 680 0 0 {name=x42 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 940 660 0 0 {name=l96 lab=p2d}
C {devices/lab_pin.sym} 940 700 0 0 {name=l97 lab=xfer}
C {devices/lab_pin.sym} 1060 680 0 1 {name=l98 lab=sh_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 820 0 0 {name=x43 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 960 820 0 0 {name=l99 lab=sh_b}
C {devices/lab_pin.sym} 1040 820 0 1 {name=l100 lab=sh}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1000 960 0 0 {name=x44 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 940 940 0 0 {name=l101 lab=p2}
C {devices/lab_pin.sym} 940 980 0 0 {name=l102 lab=xfer}
C {devices/lab_pin.sym} 1060 960 0 1 {name=l103 lab=bt}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 -300 0 0 {name=x45 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1340 -320 0 0 {name=l104 lab=gate_a}
C {devices/lab_pin.sym} 1340 -280 0 0 {name=l105 lab=sel0}
C {devices/lab_pin.sym} 1460 -300 0 1 {name=l106 lab=pa0_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 -160 0 0 {name=x46 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1360 -160 0 0 {name=l107 lab=pa0_b}
C {devices/lab_pin.sym} 1440 -160 0 1 {name=l108 lab=pa0}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 -20 0 0 {name=x47 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1340 -40 0 0 {name=l109 lab=gate_b}
C {devices/lab_pin.sym} 1340 0 0 0 {name=l110 lab=sel0}
C {devices/lab_pin.sym} 1460 -20 0 1 {name=l111 lab=pb0_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 120 0 0 {name=x48 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1360 120 0 0 {name=l112 lab=pb0_b}
C {devices/lab_pin.sym} 1440 120 0 1 {name=l113 lab=pb0}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 260 0 0 {name=x49 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1340 240 0 0 {name=l114 lab=gate_a}
C {devices/lab_pin.sym} 1340 280 0 0 {name=l115 lab=sel1}
C {devices/lab_pin.sym} 1460 260 0 1 {name=l116 lab=pa1_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 400 0 0 {name=x50 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1360 400 0 0 {name=l117 lab=pa1_b}
C {devices/lab_pin.sym} 1440 400 0 1 {name=l118 lab=pa1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 540 0 0 {name=x51 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1340 520 0 0 {name=l119 lab=gate_b}
C {devices/lab_pin.sym} 1340 560 0 0 {name=l120 lab=sel1}
C {devices/lab_pin.sym} 1460 540 0 1 {name=l121 lab=pb1_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 680 0 0 {name=x52 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1360 680 0 0 {name=l122 lab=pb1_b}
C {devices/lab_pin.sym} 1440 680 0 1 {name=l123 lab=pb1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 820 0 0 {name=x53 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1340 800 0 0 {name=l124 lab=gate_a}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l125 lab=sel2}
C {devices/lab_pin.sym} 1460 820 0 1 {name=l126 lab=pa2_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 960 0 0 {name=x54 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1360 960 0 0 {name=l127 lab=pa2_b}
C {devices/lab_pin.sym} 1440 960 0 1 {name=l128 lab=pa2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1400 1100 0 0 {name=x55 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1340 1080 0 0 {name=l129 lab=gate_b}
C {devices/lab_pin.sym} 1340 1120 0 0 {name=l130 lab=sel2}
C {devices/lab_pin.sym} 1460 1100 0 1 {name=l131 lab=pb2_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1400 1240 0 0 {name=x56 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1360 1240 0 0 {name=l132 lab=pb2_b}
C {devices/lab_pin.sym} 1440 1240 0 1 {name=l133 lab=pb2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 -300 0 0 {name=x57 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1740 -320 0 0 {name=l134 lab=gate_a}
C {devices/lab_pin.sym} 1740 -280 0 0 {name=l135 lab=sel3}
C {devices/lab_pin.sym} 1860 -300 0 1 {name=l136 lab=pa3_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 -160 0 0 {name=x58 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1760 -160 0 0 {name=l137 lab=pa3_b}
C {devices/lab_pin.sym} 1840 -160 0 1 {name=l138 lab=pa3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 -20 0 0 {name=x59 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1740 -40 0 0 {name=l139 lab=gate_b}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l140 lab=sel3}
C {devices/lab_pin.sym} 1860 -20 0 1 {name=l141 lab=pb3_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 120 0 0 {name=x60 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1760 120 0 0 {name=l142 lab=pb3_b}
C {devices/lab_pin.sym} 1840 120 0 1 {name=l143 lab=pb3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 260 0 0 {name=x61 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1740 240 0 0 {name=l144 lab=gate_a}
C {devices/lab_pin.sym} 1740 280 0 0 {name=l145 lab=sel4}
C {devices/lab_pin.sym} 1860 260 0 1 {name=l146 lab=pa4_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 400 0 0 {name=x62 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1760 400 0 0 {name=l147 lab=pa4_b}
C {devices/lab_pin.sym} 1840 400 0 1 {name=l148 lab=pa4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 540 0 0 {name=x63 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1740 520 0 0 {name=l149 lab=gate_b}
C {devices/lab_pin.sym} 1740 560 0 0 {name=l150 lab=sel4}
C {devices/lab_pin.sym} 1860 540 0 1 {name=l151 lab=pb4_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 680 0 0 {name=x64 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1760 680 0 0 {name=l152 lab=pb4_b}
C {devices/lab_pin.sym} 1840 680 0 1 {name=l153 lab=pb4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 820 0 0 {name=x65 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1740 800 0 0 {name=l154 lab=gate_a}
C {devices/lab_pin.sym} 1740 840 0 0 {name=l155 lab=sel5}
C {devices/lab_pin.sym} 1860 820 0 1 {name=l156 lab=pa5_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 960 0 0 {name=x66 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1760 960 0 0 {name=l157 lab=pa5_b}
C {devices/lab_pin.sym} 1840 960 0 1 {name=l158 lab=pa5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 1100 0 0 {name=x67 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1740 1080 0 0 {name=l159 lab=gate_b}
C {devices/lab_pin.sym} 1740 1120 0 0 {name=l160 lab=sel5}
C {devices/lab_pin.sym} 1860 1100 0 1 {name=l161 lab=pb5_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 1240 0 0 {name=x68 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1760 1240 0 0 {name=l162 lab=pb5_b}
C {devices/lab_pin.sym} 1840 1240 0 1 {name=l163 lab=pb5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 -300 0 0 {name=x69 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2140 -320 0 0 {name=l164 lab=gate_a}
C {devices/lab_pin.sym} 2140 -280 0 0 {name=l165 lab=sel6}
C {devices/lab_pin.sym} 2260 -300 0 1 {name=l166 lab=pa6_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 -160 0 0 {name=x70 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2160 -160 0 0 {name=l167 lab=pa6_b}
C {devices/lab_pin.sym} 2240 -160 0 1 {name=l168 lab=pa6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 -20 0 0 {name=x71 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2140 -40 0 0 {name=l169 lab=gate_b}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l170 lab=sel6}
C {devices/lab_pin.sym} 2260 -20 0 1 {name=l171 lab=pb6_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 120 0 0 {name=x72 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2160 120 0 0 {name=l172 lab=pb6_b}
C {devices/lab_pin.sym} 2240 120 0 1 {name=l173 lab=pb6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 260 0 0 {name=x73 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2140 240 0 0 {name=l174 lab=gate_a}
C {devices/lab_pin.sym} 2140 280 0 0 {name=l175 lab=sel7}
C {devices/lab_pin.sym} 2260 260 0 1 {name=l176 lab=pa7_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 400 0 0 {name=x74 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2160 400 0 0 {name=l177 lab=pa7_b}
C {devices/lab_pin.sym} 2240 400 0 1 {name=l178 lab=pa7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 540 0 0 {name=x75 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2140 520 0 0 {name=l179 lab=gate_b}
C {devices/lab_pin.sym} 2140 560 0 0 {name=l180 lab=sel7}
C {devices/lab_pin.sym} 2260 540 0 1 {name=l181 lab=pb7_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 680 0 0 {name=x76 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2160 680 0 0 {name=l182 lab=pb7_b}
C {devices/lab_pin.sym} 2240 680 0 1 {name=l183 lab=pb7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 820 0 0 {name=x77 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2140 800 0 0 {name=l184 lab=gate_a}
C {devices/lab_pin.sym} 2140 840 0 0 {name=l185 lab=sel8}
C {devices/lab_pin.sym} 2260 820 0 1 {name=l186 lab=pa8_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 960 0 0 {name=x78 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2160 960 0 0 {name=l187 lab=pa8_b}
C {devices/lab_pin.sym} 2240 960 0 1 {name=l188 lab=pa8}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 1100 0 0 {name=x79 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2140 1080 0 0 {name=l189 lab=gate_b}
C {devices/lab_pin.sym} 2140 1120 0 0 {name=l190 lab=sel8}
C {devices/lab_pin.sym} 2260 1100 0 1 {name=l191 lab=pb8_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2200 1240 0 0 {name=x80 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2160 1240 0 0 {name=l192 lab=pb8_b}
C {devices/lab_pin.sym} 2240 1240 0 1 {name=l193 lab=pb8}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2600 -300 0 0 {name=x81 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2540 -320 0 0 {name=l194 lab=az}
C {devices/lab_pin.sym} 2540 -280 0 0 {name=l195 lab=hold}
C {devices/lab_pin.sym} 2660 -300 0 1 {name=l196 lab=az1_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 -160 0 0 {name=x82 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 -160 0 0 {name=l197 lab=az1_b}
C {devices/lab_pin.sym} 2640 -160 0 1 {name=l198 lab=az1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 2600 -20 0 0 {name=x83 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2540 -40 0 0 {name=l199 lab=t6}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l200 lab=hold}
C {devices/lab_pin.sym} 2660 -20 0 1 {name=l201 lab=late}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 2600 120 0 0 {name=x84 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2510 140 0 0 {name=l202 lab=az1}
C {devices/lab_pin.sym} 2510 100 0 0 {name=l203 lab=late}
C {devices/lab_pin.sym} 2690 100 0 1 {name=l204 lab=az1_late}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2600 260 0 0 {name=x85 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2540 240 0 0 {name=l205 lab=az1}
C {devices/lab_pin.sym} 2540 280 0 0 {name=l206 lab=az1_late}
C {devices/lab_pin.sym} 2660 260 0 1 {name=l207 lab=az2_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 400 0 0 {name=x86 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 400 0 0 {name=l208 lab=az2_b}
C {devices/lab_pin.sym} 2640 400 0 1 {name=l209 lab=az2}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 2600 540 0 0 {name=x87 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2510 560 0 0 {name=l210 lab=samp}
C {devices/lab_pin.sym} 2510 520 0 0 {name=l211 lab=late}
C {devices/lab_pin.sym} 2690 520 0 1 {name=l212 lab=samp_late}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 680 0 0 {name=x88 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 680 0 0 {name=l213 lab=samp_late}
C {devices/lab_pin.sym} 2640 680 0 1 {name=l214 lab=samd_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 820 0 0 {name=x89 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 820 0 0 {name=l215 lab=samd_b}
C {devices/lab_pin.sym} 2640 820 0 1 {name=l216 lab=samd}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 960 0 0 {name=x90 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 960 0 0 {name=l217 lab=samp}
C {devices/lab_pin.sym} 2640 960 0 1 {name=l218 lab=samp_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 1100 0 0 {name=x91 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 1100 0 0 {name=l219 lab=samp_b}
C {devices/lab_pin.sym} 2640 1100 0 1 {name=l220 lab=sampo}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 1240 0 0 {name=x92 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 1240 0 0 {name=l221 lab=pre}
C {devices/lab_pin.sym} 2640 1240 0 1 {name=l222 lab=pre_b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2600 1380 0 0 {name=x93 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 1380 0 0 {name=l223 lab=pre_b}
C {devices/lab_pin.sym} 2640 1380 0 1 {name=l224 lab=preo}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2600 1520 0 0 {name=x94 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 1520 0 0 {name=l225 lab=hold}
C {devices/lab_pin.sym} 2640 1520 0 1 {name=l226 lab=holdo}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 2600 1660 0 0 {name=x95 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2560 1660 0 0 {name=l227 lab=clr_in}
C {devices/lab_pin.sym} 2640 1660 0 1 {name=l228 lab=clr}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2600 1800 0 0 {name=x96 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2540 1780 0 0 {name=l229 lab=strobe}
C {devices/lab_pin.sym} 2540 1820 0 0 {name=l230 lab=p1}
C {devices/lab_pin.sym} 2660 1800 0 1 {name=l231 lab=strb}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=lw0a lab=p1d}
C {devices/lab_pin.sym} 3000 30 0 0 {name=lw0b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3100 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3100 -30 0 0 {name=lw1a lab=gate_a}
C {devices/lab_pin.sym} 3100 30 0 0 {name=lw1b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=lw2a lab=gate_b}
C {devices/lab_pin.sym} 3200 30 0 0 {name=lw2b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3300 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=lw3a lab=late}
C {devices/lab_pin.sym} 3300 30 0 0 {name=lw3b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 0 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=lw4a lab=p2}
C {devices/lab_pin.sym} 3400 30 0 0 {name=lw4b lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3500 0 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3500 -30 0 0 {name=lw5a lab=p1}
C {devices/lab_pin.sym} 3500 30 0 0 {name=lw5b lab=vss}
