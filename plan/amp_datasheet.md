# Amplifier and common-mode feedback

The amplifier is a fully differential pair of autozeroed CMOS inverters, current-starved through a shared foot. In each half the PMOS and the NMOS have separate gates (pgate_x, ngate_x), and each gate has its own offset capacitor to the summing node (CCPx 650 fF, CCNx 430 fF). Both devices are self-cascodes of L = 1 um: a wide top device in saturation over a narrow bottom device in triode. The two PMOS pairs sit on vdd through the power-down switch MS and the rppd head RH (1.1 kOhm), and the two NMOS pairs on the foot MF. The shared nodes ptail and ntail are virtual grounds for differential signals, so each half works with gm_p + gm_n.

During autozero (az1 and az2 high) each PMOS gate is shorted to its own output, so the PMOS pair becomes a diode that stores the offset of its half on CCPx, and each NMOS gate is connected to vgn. The foot gate is tied to vbf, the summing nodes are held at vss, the array holds the output plates of Cout at vocm, and the CMFB holds its sense plates at vocm. The outputs then sit at the PMOS diode level V_az. az1 opens first and stores both gates. When az2 opens 2 ns later, the summing nodes are released, the Cout and sense plates move to the outputs, and vcmfb is released at vbf. The outputs settle at vocm, where the PMOS current set by the stored gates again equals the foot current at vbf.

In transfer both gates of a half follow the summing node through their offset capacitors. The common mode of the outputs is held by the charge on Cout through the offset capacitors and both gates of each half, a loop with a low-frequency gain of 6 to 8. The switched-capacitor CMFB couples the output common mode onto the foot gate through the sense capacitors Cs and trims it, but the foot runs in deep triode and that path alone has a loop gain of only 0.11 to 0.15. The output common mode therefore starts a kernel at vocm + (V_az - vocm) / (1 + T), which is 30 mV above vocm at ff_hot, 16 mV at ff_hot_lv, 13 mV at tt and within 2 mV at ss_cold, and a common-mode charge delivered by the array stays on the outputs for the rest of the kernel.

The gate-drain overlap of each top device would couple its output onto its own gate past the offset capacitor. A dummy of the same type with source and drain on the opposite output (MDPx, MDNx) cancels it. Because the dummy is the same device as the top transistor, its overlap shrinks with extraction by the same amount. The summing node then carries only the finite-gain residual, -(vsump - vsumn) / vod of 0.0023 to 0.0046 over the corners and crossings.

The foot current is set by a replica. MBP and MBD derive vbf from vbp. The replica chain (MRP, MRS, MRT, MRB, MRF) copies the follower, the NMOS self-cascode at half width and the foot at a fifth, so vgn puts the NMOS stack on the foot at the same triode depth as MRF. ntail sits 23 to 40 mV above vss, which leaves the NMOS top device its headroom at the low output. The follower MSF drives the 1.2 pF of the four NMOS gate nodes. Its drain is on the switched supply pswitch, so it draws nothing in power-down.

## Power-down and wake-up

While hold is high MS is off, the outputs are held at vss, and vcmfb follows vbf. drive keeps az1 and az2 high while hold is high, so the PMOS gates follow the grounded outputs, the NMOS gates follow vgn and the summing nodes sit at vss. With the bias off, vbp is at vdd, MBP and MRP are off, and vbf, vgn and the replica chain fall to vss. The amplifier and CMFB draw 3.1 nA at ff_hot in this state. vgn cannot settle before hold falls, because the follower's drain is on pswitch. With autozero closed it settles within 0.23 us after hold falls, and the output common mode is within 10 mV of V_az within 0.48 us (ss_cold, the slowest corner).

## Ports

| cell | port | direction | description |
|---|---|---|---|
| amp | vdd, vss | supply | |
| amp | vbp | input | PMOS bias from the bias cell, sets vbf and the replica current |
| amp | vcmfb | input | foot gate, from the CMFB |
| amp | sump, sumn | inout | summing nodes |
| amp | outp, outn | output | outputs |
| amp | az1, az1_b | input | gate autozero |
| amp | az2 | input | summing-node reset |
| amp | hold | input | power-down: supply switch off, outputs to vss |
| amp | vbf | output | foot reference, to the CMFB |
| cmfb | vdd, vss | supply | |
| cmfb | outp, outn | input | outputs sensed |
| cmfb | vocm | input | output common-mode reference, vdd / 2 from the bias cell |
| cmfb | vbf | input | foot reference from the amplifier |
| cmfb | vcmfb | output | foot gate |
| cmfb | p1, p1_b, p2, p2_b | input | refresh phases |
| cmfb | az2, az2_b | input | sense plates to vocm and foot gate to vbf while az2 is high |
| cmfb | hold | input | foot gate to vbf in power-down |

## Devices

Half p is listed. Half n is its mirror, with its dummies on outp.

| device | size | role |
|---|---|---|
| MPBP, MPTP | 8u/1u, 32u/1u PMOS | self-cascode PMOS, top at 0.15 uA/um in weak inversion |
| MNTP, MNBP | 48u/1u, 3u/1u NMOS | self-cascode NMOS, top at 0.1 uA/um, 16:1 for an output resistance about 20 times that of the top alone |
| MDPP, MDNP | 16u/0.13u PMOS, 25.2u/0.13u NMOS | overlap dummies on outn, cancel the gate-drain capacitance of MPTP and MNTP |
| CCPP, CCNP | 650 fF, 430 fF cap_cmim | offset capacitors from the summing node to each gate |
| SAPN, SAPP | 0.3u/0.13u | PMOS gate to outp during az1 |
| SGP | 0.3u/0.13u NMOS | NMOS gate to vgn during az1 |
| SZP | 0.3u/0.13u NMOS | summing node to vss during az2 |
| SHP | 0.3u/0.13u NMOS | output to vss while hold is high |
| MS | 8u/0.5u PMOS | power-down switch of the PMOS pairs and the follower |
| RH | 1.1 kOhm rppd | head of the PMOS pairs, mild common-mode degeneration |
| MF | 24u/2u NMOS | foot, five times MRF, in deep triode |
| MBP, MBD | 2u/4u PMOS, 1.2u/2u NMOS | about 1 uA into the diode that sets vbf |
| MRP | 4u/4u PMOS | about 2 uA into the replica chain |
| MRS | 5.6u/1.4u NMOS | replica of the follower MSF |
| MRT, MRB | 24u/1u, 1.5u/1u NMOS | replica of the NMOS self-cascode at half width |
| MRF | 4.8u/2u NMOS | replica of the foot |
| MSF, MSS | 5.6u/1.4u, 2.4u/2u NMOS | follower that drives vgn, and its 2 uA sink |
| CSP, CSN | 100 fF cap_cmim | CMFB sense capacitors, at vocm - vbf after every autozero |
| CRP, CRN | 50 fF cap_cmim | refresh capacitors, vocm and vbf on p1, sense plates and vcmfb on p2 |
| SOPx, SVPx | 2u/0.13u transmission gates | sense plates to the outputs on az2_b and to vocm on az2 |
| SAZ, SH | 0.5u/0.13u, 0.3u/0.13u NMOS | vcmfb to vbf on az2 and on hold |

## Performance

Amp bench on the schematic, with the bias cell as reference, Cout behind the array's output-plate gates, 110 fF of next-stage load on each output and 20 fF on each summing node. gain is the lowest small-signal differential gain over +-200 mV of swing on each output, read on both gate pairs, and sum_ratio is the worst (vsump - vsumn) / vod over the same points. The margins come from double injection at the transfer operating point, in antiphase at both outputs (dm) and in phase at both outputs (cm). The differential loop gain at +-200 mV is the low-frequency loop gain of each half at an operating point with the outputs at vocm +- 200 mV.

| corner | process, vdd, temp, passives | gain | sum_ratio | dm_pm_deg | cm_pm_deg | loop gain, low / mid / high output | current (uA) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 C, typ | 425 | -0.0030 | 86.7 | 91.6 | 135 / 222 / 272 | 14.5 |
| ss_cold | ss, 1.08 V, -20 C, wcs | 474 | -0.0025 | 84.0 | 87.0 | 172 / 296 / 344 | 11.5 |
| ff_hot | ff, 1.32 V, 85 C, bcs | 342 | -0.0041 | 86.3 | 92.6 | 93 / 149 / 156 | 19.0 |
| sf_cold | sf, 1.08 V, -20 C, typ | 475 | -0.0026 | 87.7 | 91.7 | 163 / 273 / 301 | 12.2 |
| fs_cold | fs, 1.08 V, -20 C, typ | 469 | -0.0023 | 87.0 | 91.0 | 172 / 324 / 433 | 10.9 |
| sf_hot | sf, 1.32 V, 85 C, typ | 326 | -0.0041 | 86.5 | 91.7 | 103 / 153 / 177 | 18.9 |
| fs_hot | fs, 1.32 V, 85 C, typ | 340 | -0.0038 | 86.5 | 91.5 | 107 / 169 / 209 | 17.6 |
| ff_hot_lv | ff, 1.08 V, 85 C, typ | 282 | -0.0046 | 86.6 | 91.8 | 90 / 143 / 131 | 14.9 |
| ss_cold_typ | ss, 1.08 V, -20 C, typ | 456 | -0.0029 | 83.5 | 87.7 | 146 / 245 / 277 | 13.0 |
| ss_bcs | ss, 1.08 V, -20 C, bcs | 414 | -0.0034 | 82.9 | 88.6 | 120 / 196 / 216 | 14.9 |
| ff_wcs | ff, 1.32 V, 85 C, wcs | 386 | -0.0030 | 86.5 | 90.8 | 126 / 222 / 225 | 14.8 |

The current is that of the amplifier and CMFB over the swing, including the references. With a common-mode step of 70 mV on both input plates for every 450 mV plate step, which stands for the common-mode charge of the array, the output common mode ends 24 mV higher at ff_hot_lv and the lowest gain falls from 282 to 260. The margins at that operating point are 86.7 deg (dm) and 91.8 deg (cm).

With device mismatch (the kit's mismatch models, ten fixed seeds of the amp bench) the lowest gain is 261 at ff_hot_lv and 376 at tt, sum_ratio stays between -0.0027 and -0.0052, and both margins move by less than 1 deg. ntail has a sigma of 2.1 mV at ff_hot_lv over 60 samples of the autozero operating point.
