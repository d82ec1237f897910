# Julvex datasheet

Julvex computes a 3x3 weighted sum of pixel voltages in the charge domain for the macropixel of a smart image sensor. It takes nine pixel voltages within vref +- 0.4 V, weights of -2 to +2 set by pins with a sum of magnitudes of at most 9, and delivers

    outp - outn = (Cin / Cout) * sum_k w_k (vin_k - vref),   Cout / Cin = 9

as a differential voltage of at most +-400 mV around vocm = 0.45 vdd. A kernel takes 24 cycles of a 10 MHz clock (2.4 us). The macro runs from one supply of 1.08 to 1.32 V over -20 to 85 C on IHP SG13G2 (sg13_lv devices, cap_cmim, rppd) and powers down between frames.

## Operation

Each unit of weight is one charge packet. In phase 1 (clock high) the input plate of CinA takes the pixel and that of CinB takes vref, while both amplifier-side plates are held at vss. For a negative weight the two input plates are exchanged. The amplifier-side plates open first, then the input plates. In phase 2 the amplifier-side plates reach the summing nodes and the two input plates are shorted, so each side receives Cin (vin_k - vref) / 2 with opposite signs and the packet is purely differential. Pixel p owns cycles 2 + 2p and 3 + 2p and gives a packet in the first of them if abs(w_p) >= 1 and in the second if abs(w_p) = 2.

The amplifier is a fully differential pair of autozeroed CMOS inverters with separate PMOS and NMOS gates, described in its own section below. During autozero (cycles 0 and 1) the summing nodes are held at vss and the output plates of the feedback capacitors at vocm, so both outputs start the kernel near vocm and neither the inverter offset nor the trip-point mismatch of the two halves reaches the output.

In cycle 20 valid rises and the comparator's input capacitors, which held vth and vref, move to outp and outn. The comparator is strobed in cycle 21, and pass is valid from cycle 22 until the next start or power-down.

| cycle | action |
|---|---|
| 0 to 1 | autozero, feedback capacitors' output plates at vocm |
| 2 + 2p, 3 + 2p | pixel p, one packet a cycle while the packets taken are fewer than abs(w_p) |
| 20 | outputs settle, valid rises, comparator inputs move to the outputs |
| 21 | comparator strobe |
| 22 to 23 | pass valid |

## Amplifier and common-mode feedback

The amplifier is a fully differential pair of autozeroed CMOS inverters, current-starved through a shared foot. In each half the PMOS and the NMOS have separate gates (pgate_x, ngate_x), and each gate has its own offset capacitor to the summing node (CCPx 650 fF, CCNx 430 fF). Both devices are self-cascodes of L = 1 um: a wide top device in saturation over a narrow bottom device in triode. The two PMOS pairs sit on vdd through the power-down switch MS and the rppd head RH (1.1 kOhm), and the two NMOS pairs on the foot MF. The shared nodes ptail and ntail are virtual grounds for differential signals, so each half works with gm_p + gm_n.

During autozero (az1 and az2 high) each PMOS gate is shorted to its own output, so the PMOS pair becomes a diode that stores the offset of its half on CCPx, and each NMOS gate is connected to vgn. The foot gate is tied to vbf, the summing nodes are held at vss, the array holds the output plates of Cout at vocm, and the CMFB holds its sense plates at vocm. The outputs then sit at the PMOS diode level V_az. az1 opens first and stores both gates. When az2 opens 2 ns later, the summing nodes are released, the Cout and sense plates move to the outputs, and vcmfb is released at vbf. The outputs settle at vocm, where the PMOS current set by the stored gates again equals the foot current at vbf.

In transfer both gates of a half follow the summing node through their offset capacitors. The common mode of the outputs is held by the charge on Cout through the offset capacitors and both gates of each half, a loop with a low-frequency gain of 6 to 8. The switched-capacitor CMFB couples the output common mode onto the foot gate through the sense capacitors Cs and trims it, but the foot runs in deep triode and that path alone has a loop gain of only 0.11 to 0.15. The output common mode therefore starts a kernel at vocm + (V_az - vocm) / (1 + T), which is 30 mV above vocm at ff_hot, 16 mV at ff_hot_lv, 13 mV at tt and within 2 mV at ss_cold, and a common-mode charge delivered by the array stays on the outputs for the rest of the kernel.

The gate-drain overlap of each top device would couple its output onto its own gate past the offset capacitor. A dummy of the same type with source and drain on the opposite output (MDPx, MDNx) cancels it. Because the dummy is the same device as the top transistor, its overlap shrinks with extraction by the same amount. The summing node then carries only the finite-gain residual, -(vsump - vsumn) / vod of 0.0023 to 0.0046 over the corners and crossings.

The foot current is set by a replica. MBP and MBD derive vbf from vbp. The replica chain (MRP, MRS, MRT, MRB, MRF) copies the follower, the NMOS self-cascode at half width and the foot at a fifth, so vgn puts the NMOS stack on the foot at the same triode depth as MRF. ntail sits 23 to 40 mV above vss, which leaves the NMOS top device its headroom at the low output. The follower MSF drives the 1.2 pF of the four NMOS gate nodes. Its drain is on the switched supply pswitch, so it draws nothing in power-down.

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

### Amplifier bench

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

## Power-down and wake-up

While en is low the bias, the vocm divider and the amplifier are off, the foot gate, the summing nodes and the outputs are held at vss, and the sequencer is held in reset. The clock keeps running. After en rises the sequencer synchronises it in two flip-flops and counts 16 cycles. The bias starts at once, the CMFB capacitors are preset across vocm and vbn for one cycle at count 8, and the common mode settles with autozero closed. ready then rises and start is accepted. start is ignored while ready is low or a kernel runs.

## Test mode

With test high the sequencer replaces w0 to w8 by the fixed weights (+2, -1, +2, +2, +1, +1, 0, 0, 0). The tester forces one voltage vtest onto all nine inputs, so

    outp - outn = (7/9)(vtest - vref)

and pass tells whether this exceeds vth - vref. A threshold of +-200 mV is crossed 50 mV on either side with vtest within vref +- 0.33 V, inside the input range.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| vref | input | 0.6 V reference, the null level of the inputs |
| vin0 to vin8 | input | pixel voltages, vref +- 0.4 V, from a source follower; pixels are numbered row by row |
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

## Performance

Figures from one `signoff run signoff/julvex.toml` in a fresh clone of commit 20a277a (a CI run), on the schematic, with wire loads estimated. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs).

| parameter | condition | min | typ (tt) | max | limit |
|---|---|---|---|---|---|
| Sobel output error | 400 mV step edges of both signs, three corners | | 10.3 mV | 13.0 mV | 40 mV |
| output error, kernel set | six kernels at tt | | 27.2 mV | | 40 mV |
| output error at full scale | +-400 mV, three corners | | 27.2 mV | 43.3 mV | 40 mV |
| output offset | nine equal inputs, Sobel weights, 30 mismatch samples at tt | | mean 2.31 mV, sigma 0.22 mV | | abs(mean) + 3 sigma 15 mV |
| wake-up time | en to output common mode within 10 mV | 1.18 us | 1.59 us | 1.59 us | 2 us |
| active current | mean over one kernel | | 29.4 uA | | 60 uA |
| power-down current | ff_hot, clock running | | | 1.50 uA | 1 uA |
| amplifier gain | lowest over +-200 mV of swing | 27.4 (ff_hot) | 123 | 197 (ss_cold) | 40 min |
| differential phase margin | transfer configuration | 88.2 deg | 88.2 deg | 88.9 deg | 60 deg min |
| common-mode phase margin | transfer configuration | no crossing (ss_cold) | 107.6 deg | | 45 deg min |
| bias start-up | from en and from a supply ramp, to 5 % | | 0.33 us | 0.33 us | 1 us |
| vocm settling | to 10 mV with 2 pF | | 0.40 us | 0.46 us | 1 us (own row) |

The full-scale error at ff_hot, the amplifier gain at ff_hot, the common-mode margin at ss_cold and the power-down current miss their limits in this first cut and stand open. The test-mode row also stands open: its tt run stops on an ngspice timestep failure in its fifth kernel. The pass bits of the ss_cold and ff_hot runs are right in all six cases.

## Blocks

| block | view | content |
|---|---|---|
| bias | xschem | beta multiplier on rppd with start-up and power-down, vbp and vbn, the vocm divider of about 6 uA |
| amp | xschem | two self-cascode inverters with shared head and foot, the Cc pair, autozero switches |
| cmfb | xschem | switched-capacitor CMFB with sense and refresh capacitors and preset switches |
| array | xschem | input transmission gates, amplifier-side NMOS switches, CinA, CinB and 18 Cout units of 100 fF, output-plate switches |
| comparator | xschem | switched-capacitor input, PMOS-input StrongARM latch, SR latch of kit cells |
| drive | xschem | non-overlap phase generator with rppd and cap_cmim delays, switch drivers of kit cells |
| core | SPICE | amp, cmfb and array |
| julvex | SPICE | the whole macro |
| seq | SystemVerilog | phase sequencer with wake-up count, test mode and weight checks |
