# Julvex datasheet

Julvex computes a 3x3 weighted sum of pixel voltages in the charge domain for the macropixel of a smart image sensor. It takes nine pixel voltages within vref +- 0.4 V, weights of -2 to +2 set by pins with a sum of magnitudes of at most 9, and delivers

    outp - outn = (Cin / Cout) * sum_k w_k (vin_k - vref),   Cout / Cin = 9

as a differential voltage of at most +-400 mV around vocm = vdd / 2. A kernel takes 24 cycles of a 10 MHz clock (2.4 us). The macro runs from one supply of 1.08 to 1.32 V over -20 to 85 C on IHP SG13G2 (sg13_lv devices, cap_cmim, rppd) and powers down between frames.

## Operation

Each unit of weight is one charge packet. In phase 1 (clock high) the input plate of CinA takes the pixel and that of CinB takes vref, while both amplifier-side plates are held at vss. The amplifier-side plates open first, then the input plates. In phase 2 the two input plates are shorted and the amplifier-side plates reach the summing nodes, CinA to sump and CinB to sumn for a positive weight (bt) and crossed for a negative one (bx). Each side receives Cin (vin_k - vref) / 2 with opposite signs, so the packet is differential. Pixel p owns cycles 2 + 2p and 3 + 2p and gives a packet in the first of them if abs(w_p) >= 1 and in the second if abs(w_p) = 2.

The amplifier is a fully differential pair of autozeroed CMOS inverters with separate PMOS and NMOS gates, described in its own section below. During autozero (cycles 0 and 1) the summing nodes are held at vss and the output plates of the feedback capacitors at vocm, so both outputs start the kernel near vocm and neither the inverter offset nor the trip-point mismatch of the two halves reaches the output.

In cycle 20 valid rises and the comparator's input capacitors, which held vth and vref, move to outp and outn. The comparator is strobed in cycle 21, and pass is valid from cycle 22 until the next start or power-down.

| cycle | action |
|---|---|
| 0 to 1 | autozero, feedback capacitors' output plates at vocm |
| 2 + 2p, 3 + 2p | pixel p, one packet a cycle while the packets taken are fewer than abs(w_p) |
| 20 | outputs settle, valid rises, comparator inputs move to the outputs |
| 21 | comparator strobe |
| 22 to 23 | pass valid |

![Two Sobel kernels on the extracted core](kernel.png)

The plot shows the core bench at tt in the CI run of commit aed16eb: the core alone, extracted, with its switch phases from a generator of the sequencer's schedule, two kernels of the Sobel weights for 400 mV step edges of both signs, and autozero (az1) between them. The grey lines are the ideal outputs of +-177.78 mV.

## Amplifier and common-mode feedback

The amplifier is a fully differential pair of autozeroed CMOS inverters, current-starved through a shared foot. In each half the PMOS and the NMOS have separate gates (pgate_x, ngate_x), and each gate has its own offset capacitor to the summing node (CCPx 650 fF, CCNx 430 fF). Both devices are self-cascodes of L = 1 um: a wide top device in saturation over a narrow bottom device in triode. The two PMOS pairs sit on vdd through the power-down switch MS and the rppd head RH (1.1 kOhm), and the two NMOS pairs on the foot MF. The shared nodes ptail and ntail are virtual grounds for differential signals, so each half works with gm_p + gm_n.

During autozero (az1 and az2 high) each PMOS gate is shorted to its own output, so the PMOS pair becomes a diode that stores the offset of its half on CCPx, and each NMOS gate is connected to vgn. The foot gate is tied to vbf, the summing nodes are held at vss, the array holds the output plates of Cout at vocm, and the CMFB holds its sense plates at vocm. The outputs then sit at the PMOS diode level V_az. az1 opens first and stores both gates. When az2 opens 2 ns later, the summing nodes are released, the Cout and sense plates move to the outputs, and vcmfb is released at vbf. The outputs settle at vocm, where the PMOS current set by the stored gates again equals the foot current at vbf.

In transfer both gates of a half follow the summing node through their offset capacitors. The common mode of the outputs is held by the charge on Cout through the offset capacitors and both gates of each half, a loop with a low-frequency gain of 6 to 8. The switched-capacitor CMFB couples the output common mode onto the foot gate through the sense capacitors Cs and trims it, but the foot runs in deep triode and that path alone has a loop gain of only 0.11 to 0.15. The output common mode therefore starts a kernel at vocm + (V_az - vocm) / (1 + T), which is 30 mV above vocm at ff_hot, 16 mV at ff_hot_lv, 13 mV at tt and within 2 mV at ss_cold, and a common-mode charge delivered by the array stays on the outputs for the rest of the kernel.

The gate-drain overlap of each top device would couple its output onto its own gate past the offset capacitor. A dummy of the same type with source and drain on the opposite output (MDPx, MDNx) cancels it. Because the dummy is the same device as the top transistor, its overlap shrinks with extraction by the same amount. The summing node then carries only the finite-gain residual, -(vsump - vsumn) / vod of 0.0023 to 0.0046 on the schematic over the corners and crossings and 0.0028 to 0.0043 on the extracted amp over the corners (fingers merged), where a stub of the opposite output beside each gate strap also matches the wiring coupling (layout).

The foot current is set by a replica. MBP and MBD derive vbf from vbp. The replica chain (MRP, MRS, MRT, MRB, MRF) copies the follower, the NMOS self-cascode at half width and the foot at a fifth, so vgn puts the NMOS stack on the foot at the same triode depth as MRF. ntail sits 23 to 40 mV above vss, which leaves the NMOS top device its headroom at the low output. The follower MSF drives the 1.2 pF of the four NMOS gate nodes. Its drain is on the switched supply pswitch, so it draws nothing in power-down.

### Operating points

At the autozero operating point of the extracted amp and cmfb with the bias cell (model's block bench in the CI run of commit aed16eb), half p, the other half being equal:

| node or figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| outputs and PMOS gates, V_az | 0.705 V | 0.542 V | 0.873 V |
| NMOS gates, vgn | 0.371 V | 0.418 V | 0.330 V |
| ptail | 1.179 V | 1.062 V | 1.293 V |
| PMOS middle node | 1.095 V | 0.991 V | 1.193 V |
| NMOS middle node | 0.163 V | 0.131 V | 0.205 V |
| ntail | 31 mV | 23 mV | 42 mV |
| gm of the top PMOS of a half | 103 uS | 98 uS | 111 uS |
| gm of the top NMOS of a half | 139 uS | 130 uS | 152 uS |
| amplifier and CMFB current over the swing (amp bench) | 14.4 uA | 11.6 uA | 19.0 uA |

The outputs sit at V_az during autozero and settle near vocm when az2 opens.

### Power-down and wake-up of the amplifier

While hold is high MS is off, the outputs are held at vss, and vcmfb follows vbf. drive keeps az1 and az2 high while hold is high, so the PMOS gates follow the grounded outputs, the NMOS gates follow vgn and the summing nodes sit at vss. With the bias off, vbp is at vdd, MBP and MRP are off, and vbf, vgn and the replica chain fall to vss. The amplifier and CMFB draw 3.1 nA at ff_hot in this state. vgn cannot settle before hold falls, because the follower's drain is on pswitch. With autozero closed it settles within 0.23 us after hold falls, and the output common mode is within 10 mV of V_az within 0.48 us (ss_cold, the slowest corner).

### Ports of amp and cmfb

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

### Devices

Half p is listed. Half n is its mirror, with its dummies on outp.

| device | size | role |
|---|---|---|
| MPBP, MPTP | 8u/1u, 32u/1u PMOS | self-cascode PMOS, top at 0.15 uA/um in weak inversion |
| MNTP, MNBP | 48u/1u, 3u/1u NMOS | self-cascode NMOS, top at 0.1 uA/um, 16:1 for an output resistance about 20 times that of the top alone |
| MDPP, MDNP | 16u/0.13u PMOS, 25.2u/0.13u NMOS | overlap dummies on outn, cancel the gate-drain capacitance of MPTP and MNTP |
| CCPP, CCNP | 650 fF, 430 fF cap_cmim | offset capacitors from the summing node to each gate |
| SAPN, SAPP | 1.2u/0.13u transmission gate | PMOS gate to outp during az1; settles within the two cycles of autozero at ss_cold |
| SGP | 1.2u/0.13u NMOS | NMOS gate to vgn during az1 |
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

### Amplifier bench

Amp bench on the schematic, from the run of `make crossings` recorded in the crossings results, with the bias cell as reference, Cout behind the array's output-plate gates, 110 fF of next-stage load on each output and 20 fF on each summing node. gain is the lowest small-signal differential gain over +-200 mV of swing on each output, read on both gate pairs, and sum_ratio is the worst (vsump - vsumn) / vod over the same points. The margins come from double injection at the transfer operating point, in antiphase at both outputs (dm) and in phase at both outputs (cm). The differential loop gain at +-200 mV is the low-frequency loop gain of each half at an operating point with the outputs at vocm +- 200 mV.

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

![Gate gains over the swing](gain.png)

The table above is the amp bench on the schematic (`make crossings`). On the extracted amp and cmfb the lowest gains are 387, 427 and 319 at tt, ss_cold and ff_hot (Performance), and the plot gives the gain from each gate to the output over the swing at those corners, from the model's block bench in the CI run of commit aed16eb.

The current is that of the amplifier and CMFB over the swing, including the references. With a common-mode step of 70 mV on both input plates for every 450 mV plate step, which stands for the common-mode charge of the array, the output common mode ends 24 mV higher at ff_hot_lv and the lowest gain falls from 282 to 260. The margins at that operating point are 86.7 deg (dm) and 91.8 deg (cm).

With device mismatch (the kit's mismatch models, ten fixed seeds of the amp bench) the lowest gain is 261 at ff_hot_lv and 376 at tt, sum_ratio stays between -0.0027 and -0.0052, and both margins move by less than 1 deg. ntail has a sigma of 2.1 mV at ff_hot_lv over 60 samples of the autozero operating point.

## Drive and array

drive turns the clock and the outputs of seq into the switch gates of the array, the amplifier, the CMFB and the comparator. It is built from 180 hand-drawn MOS (179 sg13_lv devices and one sg13_hv_pmos header), two rppd resistors and three cap_cmim capacitors, with no kit standard cells. It also carries the supply of seq (vdds), which it cuts while en is low, and it isolates every output of seq on the always-on rail. Both schematics are generated from device tables by xschem/gen/drive.py and xschem/gen/array.py (`make schematics`), and the reason for each size is written beside the device.

### Phases

The clock enters through a NAND3 with arm and hold_b, so the phases stop in power-down and until the wake-up count releases hold. Its output a_b and the inverted clock a each drive one rppd (0.5 um wide, 62 um from a and 99 um from a_b) into a 5.72 um square cap_cmim. Each RC node is read by a NAND with a 4 um PMOS against a 0.3u/1u NMOS, which trips near vdd - |Vtp|. A slow PMOS then shortens the stage that the wcs passives lengthen, so the delay moves little between ss_cold and ff_hot.

    p1 = nor(p1_b, a_b)          p1x = nor(h1, a_b)          h1 = nand(rc1, arm)
    p2 = nor(p2_b, ck)           p2x = nor(h2, ck)           h2 = nand(rc2, arm, hold_b)
    bt = nor(p2_b, xp_b, ck)     bx = nor(p2_b, xn_b, ck)
    pa_k = p1x and sel_k         rb = p1x and take           sh = p2x and xfer

p1 is bs in the array and the phase-1 switch of the CMFB. ck is the clock gated by pd, high in power-down. bt and bx open with p2 on the clock edge, one gate before the input plates, which gives the bottom-plate lag inside the dead time. The input-plate drivers are a NAND2 and an inverter behind p1x or p2x, sized to close fast and open late.

### Array

Each pixel has one transmission gate onto the input plate ia (4u/1u NMOS, 8u/1u PMOS), and vref has one gate onto ib. The sign of a packet is applied on the amplifier side: in phase 2, bt connects xa to sump and xb to sumn, and bx connects xa to sumn and xb to sump. bs holds xa and xb at vss in phase 1. Half-width compensation devices on ia and ib, with source and drain on the plate and gated by rb_b and rb, take back the channel charge of the gates that open at the end of phase 1. Without them, xa is driven below vss at ff_hot and bs and the inactive crossed switch leak charge from the packet. The vocm switches of the Cout output plates are three times their first size (MNVP and MPVP 6u/12u).

### Sequencer supply and isolation

seq sits on vdds behind an sg13_hv_pmos of 100u/0.45u in 10 fingers, with a 45 um square cap_cmim (3 pF) on vdds and a 0.15u/1u NMOS that holds vdds at vss while en is low. The header gate is pulled down by a 0.15u/6u NMOS, so vdds rises over about 40 ns and the inrush stays small. arm is en and the rail sense (two stacked 0.15u NMOS against a 2u PMOS on vdds), and it is seq's en input, so seq stays in reset until its rail is up. pd is the inverse of arm.

Every seq output ends in drive in a gate whose other input is forced by arm, pd or a phase that is low in power-down, or in a 0.3u NMOS clamp to vss (ready, valid, err). Each forced value equals what seq gives in reset.

| seq output | gate in drive | value while en is low |
|---|---|---|
| hold_b | holdo = nand(hold_b, arm), and the clock gate and h2 | hold = 1 |
| az | az1_b = nor(holdo, az) | az1 = az2 = 1 |
| sel0 to sel8, take | nand(p1x, sel_k), nand(p1x, take) | input gates open |
| xfer | nand(p2x, xfer) | sh open |
| xp_b, xn_b | nor(p2_b, x, ck) | bt = bx = 0 |
| samp | samp_b = nor(samp, pd) | samp = samd = 1 |
| strobe_b | strb = nor(strobe_b, p1_b) | strb = 0 |
| clr_b | clro = nand(clr_b, arm) | clr = 1 |
| ready, valid, err | clamp on pd | 0 |

drive keeps az1 and az2 high whenever hold is high. There is no CMFB preset. The refresh capacitors are set by the first p1 after hold falls, while az2 holds the sense plates at vocm.

### Ports of drive

| port | direction | description |
|---|---|---|
| vdd, vss | supply | always-on rail |
| vdds | output | supply of seq, cut while en is low |
| clk, en | input | macro pins |
| arm | output | en and the rail of seq up; seq's en input |
| hold_b, az, sel0 to sel8, take, xfer, xp_b, xn_b, samp, strobe_b, clr_b | input | seq outputs |
| ready, valid, err | inout | seq outputs that are macro pins, clamped to vss while en is low |
| p1, p1_b, p2, p2_b | output | CMFB phases; p1 is also bs of the array |
| holdo, az1, az1_b, az2, az2_b | output | amplifier, CMFB and array |
| pa0 to pa8, pa0_b to pa8_b, rb, rb_b, sh, sh_b, bt, bx | output | array |
| sampo, samp_b, samd, samd_b, strb, clro | output | comparator |

### Timing

The drive bench (benches/drive.sp) runs drive on the array with the gate loads of the amplifier, CMFB and comparator, seq outputs from sources 1 ns after their clock edge through 1 kOhm, and packets of both signs and a weight of 2. Dead time is the smallest gap at 50 % of vdd between any phase-1 switch (p1, pa_k, pa_k_b, rb, rb_b) and any phase-2 switch (p2, bt, bx, sh, sh_b). The window of a phase runs from the last of its switches closing to the first opening. The lag runs from the amplifier-side switch falling through 0.3 V to the first input-plate signal leaving its rail.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dead time | 3 ns | 3.35 ns | 3.97 ns | 3.13 ns |
| phase window | 45 ns | 45.71 ns | 45.02 ns | 45.88 ns |
| bottom-plate lag | | 0.020 ns | 0.041 ns | 0.002 ns |
| supply current, a packet every cycle | | 10.7 uA | 8.8 uA | 14.8 uA |

The figures come from the drive bench in the CI run of commit aed16eb, drive on the schematic with the extracted array (fingers merged). The drive bench at the crossings is given in the crossings results, where the window falls to 44.28 ns at ff with wcs passives.

### Rail-up

The rail-up bench (benches/railup.sp) runs drive with seq as kit cells from the cut rail. en rises between clock edges at 133 ns, the wake-up count releases hold, and en falls again in phase 1 at 1.145 us. switch_mv is the largest move of any switch gate towards its wrong state while the rail is cut or rising and from 5 ns after en falls. The deck sets reltol = 1e-4 itself, which overrides the configuration's 1e-2 because its .option line comes later.

| figure | tt |
|---|---|
| switch gate towards its wrong state (railup_isolation, at most 50 mV) | 2.0 mV |
| hold falls after arm | 9.47 clock cycles |
| arm after en | 40.6 ns |
| vdds when arm rises | 0.774 V |

From the rail-up bench in the CI run of commit aed16eb, on the schematic, about 400 s of CPU. The row is held at tt only, because seq's cells on a moving rail need reltol = 1e-4.

### Power-down of drive

| figure | tt |
|---|---|
| whole circuit in power-down, clock running, seq as kit cells behind the header | 0.0157 uA |

`signoff sim signoff/julvex.toml powerdown --corner tt` with the core extracted, 124 s of CPU. At ff_hot, the corner that the specification holds, the CI run of commit aed16eb gives 0.184 uA.

## Power-down and wake-up

While en is low the bias, the vocm divider and the amplifier are off, the foot gate, the summing nodes and the outputs are held at vss, and the phases rest low. The sequencer's own rail is cut by a header in drive, and every sequencer output is held in drive at its reset value (hold and autozero closed, every array switch open, ready, valid and err low). The clock keeps running and draws no current.

After en rises the header brings up the sequencer's rail within about 40 ns, and a rail sense releases the sequencer's reset once the rail is above about 0.6 vdd. The sequencer synchronises en in two flip-flops and counts 12 cycles. The bias starts at once, hold falls at count 8, and the common mode settles with autozero closed. ready then rises and start is accepted. start is ignored while ready is low or a kernel runs.

## Test mode

With test high the sequencer replaces w0 to w8 by the fixed weights (+2, -1, +2, +2, +1, +1, 0, 0, 0). The tester forces one voltage vtest onto all nine inputs, so

    outp - outn = (7/9)(vtest - vref)

and pass tells whether this exceeds vth - vref. A threshold of +-200 mV is crossed 50 mV on either side with vtest within vref +- 0.33 V, inside the input range.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 0.6 V reference, the null level of the inputs |
| vin0 to vin8 | input | pixel voltages, vref +- 0.4 V, from a source of at most 20 kOhm; pixels are numbered row by row |
| vth | input | threshold; pass means outp - outn > vth - vref |
| outp, outn | output | result, +-400 mV differential around vocm |
| clk | input | 10 MHz, keeps running in power-down |
| en | input | high runs, low powers down; asynchronous |
| start | input | begins a kernel, sampled on the rising clock edge |
| test | input | runs the fixed test weights in place of w0 to w8 |
| w0 to w8 | input, 3 bits each | weights in two's complement, -2 to +2 (pins wk_2 to wk_0, most significant first) |
| ready | output | wake-up is over and no kernel runs, so start is accepted |
| valid | output | the result is on outp, outn |
| err | output | a weight code of +3, -3 or -4, or a sum of magnitudes above 9; the kernel is not run and the outputs stay reset |
| pass | output | comparator decision of the last kernel |

The sequencer has no room to store the weights, so it reads w0 to w8 and test from the pins throughout the kernel. They must stay steady from start until valid rises. A change after start gives a wrong result with valid high and err low.

## Layout

![Layout of the core](layout.png)

The core measures 183.1 x 90.5 um (16,571 um2). It is drawn by layout/core.tcl in Magic with the kit's device generators, and the picture above is made from its GDS by `make plot`. The capacitor array (91.6 x 74.75 um) is on the left, the amplifier (72 x 66 um) on the right with the CMFB (34.8 x 22.5 um) below it, and every net that two blocks share runs in one channel between them, a Metal3 track a net with Metal2 stubs to the block pins. vdd and vss have 2 um tracks there.

The 20 unit capacitors of Cin and Cout sit in a 7 x 3 core inside a ring of 24 dummy units, with one dummy at the centre between CinA (below) and CinB (above). CoutP takes the column offsets -3, 1 and 2 from the centre and CoutN -2, -1 and 3, so both sides have the same centroid and the same sum of squares, and every column is full. The top plates (TopMetal1) carry the summing nodes and xa, xb, and the bottom plates (Metal5) the driven nodes ia, ib, cop and con. The summing-node and top-plate tracks run under the dummy rows with vss lines between them. The pass gates of the pixels, the vref gate, the short and the compensation devices sit in one row of transmission-gate columns below the array, the output-plate and vocm gates next to them, and the amplifier-side switches in a column beside the array.

The two halves of the amplifier are drawn by one procedure and mirrored about the axis of the block, with the PMOS row under the PMOS offset capacitors (top) and the NMOS row above the NMOS offset capacitors (bottom), and dummies of the same device at the row ends. Control lines and the terminals of the autozero switches stay off the gate straps. The overlap dummies cancel the model overlap of the top devices, and a Metal2 stub of the opposite output beside each gate strap matches the wiring coupling that extraction finds from each gate to its own output (4.77 um at the PMOS gates, 6.00 um at the NMOS gates). The CMFB's sense and refresh capacitor pairs and its two switch sets are mirrored about the block's axis.

Capacitance extracted by Magic (capacitance only) from the core, printed by layout/couplings.py from the core configuration's extraction (the layout is unchanged since the CI run of f4735ea), in fF:

| net | total | own output | other output | az1 | az1_b | az2 | hold |
|---|---|---|---|---|---|---|---|
| PMOS gate (pgate_p, pgate_n) | 19.88 | 1.79 | 1.80 | 0.08 | 0.08 | 0.00 | 0.00 |
| NMOS gate (ngate_p, ngate_n) | 23.35 | 2.24 | 2.24 | 0.05 | 0.00 | 0.00 | 0.01 |
| summing node (sump, sumn) | 74.3, 80.8 | 0.15 | 0.30, 0.25 | 0.47, 0.53 | 0.20, 0.18 | 0.05, 0.26 | 0.21, 0.33 |

The summing-node totals include about 45 fF to vss, mostly of the top-plate tracks, and 11.2 fF to each side's Cout bottom plates. The whole core carries 842 fF of wiring capacitance. The extracted top devices have 14.3 fF (NMOS) and 8.4 fF (PMOS) of gate-drain overlap at tt with vgs = vds = 0.6 V, against 20.3 fF and 12.7 fF on the schematic (pre_layout = 0 against 1).

## Performance

Figures from the run of .ci/run in a fresh clone of commit aed16eb. The plots of this datasheet are drawn from the folders of that run by `make plots` (model/plots.py), and the layout's by `make plot`. The core (amp, cmfb and array) is simulated from its extraction (Magic, capacitance only, fingers merged), the amp and model benches from the extracted amp and cmfb, and the drive bench with the extracted array, each written alone by the same script and merged the same way. bias, drive and comparator are simulated from their schematics. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs). The last column says where each figure comes from.

| parameter | condition | tt | ss_cold | ff_hot | limit | from |
|---|---|---|---|---|---|---|
| Sobel output error, core alone | core bench, 400 mV step edges of both signs | 3.16 mV | 3.02 mV | 3.92 mV | 40 mV | extracted core |
| Sobel output error | 400 mV step edges of both signs | 3.12 mV | 3.24 mV | 3.70 mV | 40 mV | whole circuit, core extracted |
| output error, kernel set | six kernels | 6.47 mV | | | 40 mV | whole circuit, core extracted |
| output error at full scale | +-400 mV | 6.48 mV | 6.88 mV | 7.90 mV | 40 mV (design target 10 mV) | whole circuit, core extracted |
| output offset | nine equal inputs, Sobel weights, 30 mismatch samples | mean -0.18 mV, sigma 0.25 mV | | | abs(mean) + 3 sigma 15 mV | whole circuit, core extracted |
| wake-up time | en to output common mode within 10 mV | 1.04 us | 1.09 us | 1.04 us | 2 us | whole circuit, core extracted |
| active current | mean over a Sobel kernel | 37.3 uA | | | 60 uA | whole circuit, core extracted, and seq's cells |
| power-down current | clock running | | | 0.184 uA | 1 uA | whole circuit, core extracted |
| test-mode errors | six cases | 0 | 0 | 0 | 0 | whole circuit, core extracted |
| amplifier gain | lowest over +-200 mV of swing | 387 | 427 | 319 | 40 min | amp and cmfb extracted |
| differential phase margin | transfer configuration | 87.1 deg | 84.4 deg | 86.8 deg | 60 deg min | amp and cmfb extracted |
| common-mode phase margin | transfer configuration | 90.8 deg | 86.2 deg | 91.6 deg | 45 deg min | amp and cmfb extracted |
| summing-node ratio | transfer configuration, over the swing | -0.0032 | -0.0028 | -0.0043 | +-0.009 (own row) | amp and cmfb extracted |
| bias start-up | from en and from a supply ramp, to 5 % | 0.33 us | 0.33 us | 0.32 us | 1 us | schematic |
| vocm settling | to 10 mV with 2 pF | 0.41 us | 0.48 us | 0.35 us | 1 us (own row) | schematic |
| phase dead time | any phase-1 switch against any phase-2 switch | 3.35 ns | 3.97 ns | 3.13 ns | 3 ns (own row) | drive schematic, array extracted |
| phase window | either phase | 45.71 ns | 45.02 ns | 45.88 ns | 45 ns (own row) | drive schematic, array extracted |
| switch gates on a moving rail | seq's rail cut or rising, and after en falls | 2.0 mV | | | 50 mV (own row) | drive schematic, seq as kit cells |
| model against transistors | Sobel output | 1.40 mV | 1.35 mV | 1.82 mV | 8 mV | model, against the extracted core |
| model's largest error | weight codes, input range, Sobel and full scale | 4.24 mV | 4.00 mV | 5.12 mV | 40 mV (own row) | model |
| output noise | estimate from .noise and kT/C, Sobel kernel | 0.391 mV | 0.379 mV | 0.442 mV | 0.5 mV (stretch) | model |

The Sobel outputs at tt are +174.66 and -175.65 mV and the full-scale outputs +393.52 and -394.45 mV, so the extracted whole circuit reads 1.2 to 1.8 % low against the ideal ratio, most of it due to the capacitance at the summing nodes (design notes, layout). The active current is 31.0 uA for the analog blocks and drive, with seq co-simulated, plus 6.3 uA for seq's kit cells run alone from the same pins, because seq's cells behind the header stop the whole-circuit transient while their rail rises (design notes, sequencer).

The block benches at the crossings of supply, temperature and process are given in the crossings results, on the schematic. The phase window of drive falls to 44.28 ns at ff with wcs passives (with the extracted array, CI), and the amplifier's loop gain in the half at the low output stays below 100 at 85 C on the schematic (90 at ff, 1.08 V and 93 at ff_hot).

## Sequencer

seq is synthesised and routed alone by the kit's stock OpenROAD flow (`make flow`, flow/run.sh, platform ihp-sg13g2) on Metal1 to Metal5, with the slow and fast cell libraries as its repair corners. The routed block is then timed in one OpenROAD session for each corner, with that corner's Liberty alone and the parasitics extracted from the routed layout, under a 10 MHz clock, a derate of 0.95 early and 1.05 late, inputs 20 ns after the clock edge and outputs due 20 ns before it. en is asynchronous and has no timed path.

| figure | slow (1.08 V, 125 C) | fast (1.32 V, -40 C) | limit |
|---|---|---|---|
| setup slack | 27.43 ns | 28.82 ns | 0 ns |
| hold slack | 0.391 ns | 0.131 ns | 0 ns |
| slew, capacitance and fanout violations | 0 | 0 | 0 |

The router and the antenna check find no violation. The block measures 132.8 x 132.8 um (17,641 um2) with a core of 97.4 x 94.5 um, and holds 388 cells (311 from synthesis, the rest port, clock-tree, hold and repair buffers) and 1,491 fillers. These figures come from the flow bench in the same CI run. The worst setup path runs from an input into a flip-flop on the falling edge, and the worst hold path is at the fast corner.

## Error and noise model

The model (model/julvex.py) carries the records that the transistors cannot reach in CI: the transfer over the whole input range, every weight code on every pixel, and the sampled noise. It follows the accumulator analysis of Le Hir et al., "An Accuracy-Area Tradeoff for Mixed-Signal Computation in Programmable Smart Image Sensors", Section II, on one half of the differential circuit, with vo = (outp - outn) / 2 and vs and vg the summing node and a gate, each against its autozero state. A packet of input step d = +-(vin_k - vref) moves the output from vo to vo' where

    Q(vo') + (Cin + Cpl) vs_open = Q(vo) - Cin d / 2
    Q(vo)  = Cout (vs - vo) + Cp vs + Cx (vs + vo) + Ccp (vs - vgp) + Ccn (vs - vgn)
    vs_open = vs(vo') - u (vo' - vo)

vs and the gates follow the output over the swing, vs = -integral of k dvo and vg = -integral of dvo / A. The second term of the balance is the charge that the reset of Cin's amplifier-side plate (Cin and its parasitic Cpl) takes back in the next phase 1. The plate opens at the end of phase 2, while the summing node still holds a share u of the packet's output step, and it takes that back too. Each gate gives the summing-node residual

    k = [Cgd - Cn + m Cmid + (Cc + Cg + Cgd + Cn + Cmid) / A] / Cc

in which Cgd couples the gate to its own output (the top device's overlap and wiring), Cn to the opposite output (the overlap dummy and its stub), Cmid to the middle node of the self-cascode, which follows a share m of the output, and Cg to ac ground. A is the gain from that gate to the output over the swing. The model takes k as the mean of the two gates' readings. The output of a kernel adds the offset that autozero leaves.

The parameters come from the same command at each corner (`model` bench). The block bench (benches/model_amp.sp) runs the extracted amp and cmfb with the bias cell in the transfer configuration of the amp bench. It steps the outputs from 0 to 400 mV differential and back in 100 mV packets, which covers +-400 mV because the circuit is symmetric, and reads the outputs, both gate pairs, the summing nodes and the middle nodes at every level, and prints the capacitances and transconductance of every device on a gate at the autozero operating point. Cin, Cout, Cc and every wiring capacitance are read from the netlist of the extracted core, cap_cmim from its area and perimeter at the corner's capacitor case. The same command runs the core bench on the extracted core for the comparison.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Cin, Cout (fF) | 100.93, 910.93 | 110.92, 1000.89 | 90.93, 820.96 |
| Cpl, Cp, Cx (fF) | 13.12, 67.76, 1.16 | 13.12, 67.76, 1.16 | 13.12, 67.76, 1.16 |
| PMOS gate Cc, Cgd, Cn (fF) | 652.0, 10.22, 10.57 | 717.0, 10.02, 10.39 | 587.0, 10.47, 10.76 |
| NMOS gate Cc, Cgd, Cn (fF) | 432.1, 15.85, 17.12 | 475.1, 15.98, 17.25 | 389.1, 15.66, 16.91 |
| Cmid and m, PMOS gate | 145.6 fF, 0.0020 | 139.3 fF, 0.0022 | 153.2 fF, 0.0018 |
| Cmid and m, NMOS gate | 54.0 fF, 0.0272 | 52.9 fF, 0.0258 | 59.8 fF, 0.0287 |
| gate gain A over the swing, PMOS / NMOS | 397 to 443 / 509 to 566 | 449 to 507 / 502 to 565 | 322 to 352 / 527 to 579 |
| k, model at 0 and 400 mV of swing | 0.00303, 0.00334 | 0.00272, 0.00293 | 0.00396, 0.00428 |
| k, block bench over the swing | 0.00303 to 0.00323 | 0.00250 to 0.00279 | 0.00413 to 0.00427 |
| u, unsettled share at the end of phase 2 | 0.0178 | 0.0232 | 0.0138 |
| offset left by autozero | -0.163 mV | -0.119 mV | -0.229 mV |

The table comes from the model bench in the CI run of commit aed16eb (command log of each corner). Cmid is mostly the intrinsic gate-source capacitance of the top devices.

### Agreement with the transistors

The core bench on the extracted core gives two Sobel kernels for 400 mV step edges of both signs, and the model gives the same kernels from its parameters.

| Sobel output | tt | ss_cold | ff_hot |
|---|---|---|---|
| rising edge, model | 176.00 mV | 176.09 mV | 175.62 mV |
| rising edge, transistors | 174.60 mV | 174.74 mV | 173.80 mV |
| falling edge, model | -176.32 mV | -176.33 mV | -176.08 mV |
| falling edge, transistors | -175.78 mV | -175.78 mV | -175.29 mV |
| largest difference (model_agreement, at most 8 mV) | 1.40 mV | 1.35 mV | 1.82 mV |

The ideal output is +-177.78 mV. The model reads 1.3 to 1.8 mV more than the transistors on the rising edge and 0.5 to 0.8 mV more in magnitude on the falling one. The part that shifts both edges the same way, about 0.4 mV of offset, is charge that the model does not carry, such as the injection of the array's switches. The rest, about 0.5 % of gain, is not seen by the block bench, whose input plates are driven from sources through 2 kOhm and which has none of the array's switches. With the overlap dummies wired to their own outputs (the planted fault of the model, run once by hand on commit 89db7cd with the patch applied), k rises to 0.056 to 0.068, the transistors' Sobel edge falls to 150.3 to 155.7 mV, and the model follows it within 1.6 mV, while its largest error over the input range, 54 to 64 mV, fails the row model_transfer_error.

![Transfer error of the model against the transistors](transfer.png)

### Records

`make records` writes the model's transfer over the input range at each corner into the model records: full scale from all nine pixels at weight +1, and each weight code alone on each pixel, both over vref +- 0.4 V in 33 steps. In the records of commit aed16eb the gain at full scale is 0.990 at tt, 0.990 at ss_cold and 0.988 at ff_hot, the nonlinearity about the best straight line stays within 0.032 mV, the largest error of a single code (+-2) is 1.15 mV, and the largest error of all is 5.12 mV, at full scale at ff_hot. No case fails. A shorter set (each code alone on each pixel at four input levels, the Sobel kernel and full scale, of both signs) gives the own row model_transfer_error in CI, at most 40 mV, the error limit of the Sobel and full-scale outputs: 4.24, 4.00 and 5.12 mV at tt, ss_cold and ff_hot.

### Noise

ngspice has no periodic noise analysis, and its devices are silent in transient, so the noise of a kernel is an estimate from .noise densities and kT/C terms and not a transient noise run. Every sampling event freezes kT C of charge on the node that it opens: the input capacitor and its plate at the end of every phase 1 (eight packets for the Sobel kernel), each gate when az1 opens, which acts as an offset at the summing node that its release amplifies by the capacitance on the node over Cout, the summing node and the output plate of Cout when az2 opens. The amplifier's own noise at the read is its .noise density at the differential output in the transfer configuration, integrated from 400 kHz, where the autozero of every kernel takes over, to 20 GHz. The poly resistors of the kit make thermal noise in .noise (checked on an rppd alone).

| term (rms at the output) | tt | ss_cold | ff_hot |
|---|---|---|---|
| input capacitors, 8 packets | 0.095 mV | 0.083 mV | 0.111 mV |
| gates at autozero | 0.250 mV | 0.214 mV | 0.296 mV |
| summing node at autozero | 0.144 mV | 0.126 mV | 0.165 mV |
| output plate of Cout at autozero | 0.095 mV | 0.084 mV | 0.110 mV |
| amplifier, .noise | 0.228 mV | 0.261 mV | 0.237 mV |
| total (output_noise, stretch, at most 0.5 mV) | 0.391 mV | 0.379 mV | 0.442 mV |

## Limits of use

- The phase windows are 45 ns at a 10 MHz clock. A slower clock lengthens them, and a faster one is not characterised.
- w0 to w8 and test must stay steady from start until valid rises.
- Each pixel input must be driven from a source of at most 20 kOhm, the source of every whole-circuit bench.
- At ff, 85 C, 1.32 V with wcs passives the phase window is 44.28 ns, below the 45 ns of its own row; that crossing is the one where a row is missed (Performance).
- The output noise is an estimate from .noise densities and kT/C terms, not a measured figure and not a transient noise run.
- The model's records cover the input range and every weight code at the three corners of the specification, where the model agrees with the extracted core within 1.9 mV on the Sobel output. They are not a substitute for a transistor run at other conditions.
- Only the core is drawn. seq is routed as a block of its own, and the macro's top level, with seq, drive, bias, comparator and the decoupling of seq's rail, is not drawn.

## Blocks

| block | view | content |
|---|---|---|
| bias | xschem | beta multiplier on rppd with start-up and power-down, vbp and vbn, the vocm divider of about 6 uA |
| amp | xschem | two split-gate self-cascode inverters with overlap dummies, rppd head, replica-biased foot, offset capacitors and autozero switches |
| cmfb | xschem | switched-capacitor CMFB onto the foot gate, with sense and refresh capacitors |
| array | xschem, generated by xschem/gen/array.py | one input gate a pixel onto CinA and one vref gate onto CinB, compensation devices, straight (bt) and crossed (bx) amplifier-side switches, 18 Cout units of 100 fF, output-plate switches |
| comparator | xschem | switched-capacitor input, PMOS-input StrongARM latch, SR latch of kit cells |
| drive | xschem, generated by xschem/gen/drive.py | phase generator with one rppd and cap_cmim stage a clock edge, hand-drawn switch drivers, the sequencer's header and isolation |
| core | SPICE, drawn in Magic (layout/core.tcl) | amp, cmfb and array |
| julvex | SPICE | the whole macro |
| seq | SystemVerilog | phase sequencer with wake-up count, test mode and weight checks |
