* supply, bias cell and amplifier supply meter
vdd vdd 0 {vdd}
xbias vdd 0 vdd vbp vbn vocm bias
vmeter vdd vdd_amp 0

* clock phases at 10 MHz
* The dc values give .op and .ac the phase-2 state.
vp1 p1 0 dc 0 pulse(0 {vdd} 3n 150p 150p 46.85n 100n)
vp1b p1_b 0 dc {vdd} pulse({vdd} 0 3n 150p 150p 46.85n 100n)
vp2 p2 0 dc {vdd} pulse(0 {vdd} 53n 150p 150p 46.85n 100n)
vp2b p2_b 0 dc 0 pulse({vdd} 0 53n 150p 150p 46.85n 100n)

* autozero until cycle 3, az2 opening 2 ns after az1
* The dc values hold autozero. They are set to the transfer state before the loop analyses.
vaz1 az1 0 dc {vdd} pwl(0 {vdd} 300.5n {vdd} 300.65n 0)
vaz1b az1_b 0 dc 0 pwl(0 0 300.5n 0 300.65n {vdd})
vaz2 az2 0 dc {vdd} pwl(0 {vdd} 302.5n {vdd} 302.65n 0)
vaz2b az2_b 0 dc 0 pwl(0 0 302.5n 0 302.65n {vdd})
vhold hold 0 0

* device under test with loop probes in both outputs and in the foot gate
xamp vdd_amp 0 vbp vcmfb_a sump sumn outp_a outn_a az1 az1_b az2 hold vbf amp
xcmfb vdd_amp 0 outp outn vocm vbf vcmfb p1 p1_b p2 p2_b az2 az2_b hold cmfb
vdp outp outp_a dc 0 ac 0
idp 0 outp_a dc 0 ac 0
vdn outn outn_a dc 0 ac 0
idn 0 outn_a dc 0 ac 0
vcp vcmfb_a vcmfb dc 0 ac 0
icp 0 vcmfb dc 0 ac 0

* input capacitors
* Each packet steps the two input plates by plate_step in opposite directions in phase 2, 2 ns after
* p2 rises. cm_step moves both plates the same way with every packet, as the common-mode charge of
* the array does, so the common mode drifts with the count of packets.
.param up={plate_step + cm_step} dn={-plate_step + cm_step}
xcinp sump platep cap_cmim w=8.11u l=8.11u m=1
xcinn sumn platen cap_cmim w=8.11u l=8.11u m=1
rplp platep_src platep 2k
rpln platen_src platen 2k
vplp platep_src 0 pwl(0 0
+ 355n 0 355.15n {1*up} 455n {1*up} 455.15n {2*up} 555n {2*up} 555.15n {3*up} 655n {3*up} 655.15n {4*up}
+ 755n {4*up} 755.15n {3*up} 855n {3*up} 855.15n {2*up} 955n {2*up} 955.15n {1*up} 1055n {1*up} 1055.15n 0
+ 1155n 0 1155.15n {-1*dn} 1255n {-1*dn} 1255.15n {-2*dn} 1355n {-2*dn} 1355.15n {-3*dn}
+ 1455n {-3*dn} 1455.15n {-4*dn})
vpln platen_src 0 pwl(0 0
+ 355n 0 355.15n {1*dn} 455n {1*dn} 455.15n {2*dn} 555n {2*dn} 555.15n {3*dn} 655n {3*dn} 655.15n {4*dn}
+ 755n {4*dn} 755.15n {3*dn} 855n {3*dn} 855.15n {2*dn} 955n {2*dn} 955.15n {1*dn} 1055n {1*dn} 1055.15n 0
+ 1155n 0 1155.15n {-1*up} 1255n {-1*up} 1255.15n {-2*up} 1355n {-2*up} 1355.15n {-3*up}
+ 1455n {-3*up} 1455.15n {-4*up})

* feedback capacitors behind copies of the array's output-plate gates
xcoutp plate_outp sump cap_cmim w=8.11u l=8.11u m=9
xcoutn plate_outn sumn cap_cmim w=8.11u l=8.11u m=9
xmnop outp az2_b plate_outp 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xmpop plate_outp az2 outp vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xmnon outn az2_b plate_outn 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xmpon plate_outn az2 outn vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xmnvp vocm az2 plate_outp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpvp plate_outp az2_b vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmnvn vocm az2 plate_outn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpvn plate_outn az2_b vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* array wiring, summing-node switches, comparator and next-stage inputs
cplp plate_outp 0 5f
cpln plate_outn 0 5f
cpp sump 0 20f
cpn sumn 0 20f
clp outp 0 110f
cln outn 0 110f

* dc paths for .op and .ac
* An operating point cannot see stored charge. Each pmos gate is tied to the level it held in the
* autozero operating point, each nmos gate to vgn, and the foot gate to vbf + (outcm - vocm), where
* the sc loop holds it. The paths are 1e15 ohm in the transient and 1e6 H chokes for .ac only,
* because a 1e6 H choke stalls the transient timestep.
.param dc_path_r=1e15 dc_path_l=1e-12
vazp pgate_p_dc 0 0
vazn pgate_n_dc 0 0
rpgp xamp.pgate_p pgp_l {dc_path_r}
lpgp pgp_l pgate_p_dc {dc_path_l}
rpgn xamp.pgate_n pgn_l {dc_path_r}
lpgn pgn_l pgate_n_dc {dc_path_l}
bvgn vgn_dc 0 v = v(xamp.vgn)
rngp xamp.ngate_p ngp_l {dc_path_r}
lngp ngp_l vgn_dc {dc_path_l}
rngn xamp.ngate_n ngn_l {dc_path_r}
lngn ngn_l vgn_dc {dc_path_l}
bservo servo 0 v = v(vbf) + (v(outp) + v(outn))/2 - v(vocm)
rservo servo servo_l {dc_path_r}
lservo servo_l vcmfb {dc_path_l}
