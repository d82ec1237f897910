# Julvex datasheet

Julvex computes a 3x3 weighted sum of pixel voltages in the charge domain for the macropixel of a smart image sensor. It takes nine pixel voltages within vref +- 0.4 V, weights of -2 to +2 set by pins with a sum of magnitudes of at most 9, and delivers

    outp - outn = (Cin / Cout) * sum_k w_k (vin_k - vref),   Cout / Cin = 9

as a differential voltage of at most +-400 mV around vocm = 0.45 vdd. A kernel takes 24 cycles of a 10 MHz clock (2.4 us). The macro runs from one supply of 1.08 to 1.32 V over -20 to 85 C on IHP SG13G2 (sg13_lv devices, cap_cmim, rppd) and powers down between frames.

## Operation

Each unit of weight is one charge packet. In phase 1 (clock high) the input plate of CinA takes the pixel and that of CinB takes vref, while both amplifier-side plates are held at vss. For a negative weight the two input plates are exchanged. The amplifier-side plates open first, then the input plates. In phase 2 the amplifier-side plates reach the summing nodes and the two input plates are shorted, so each side receives Cin (vin_k - vref) / 2 with opposite signs and the packet is purely differential. Pixel p owns cycles 2 + 2p and 3 + 2p and gives a packet in the first of them if abs(w_p) >= 1 and in the second if abs(w_p) = 2.

The amplifier is a pair of CMOS inverters whose PMOS sources share a head biased from vbp and whose NMOS sources share a foot driven by the switched-capacitor common-mode feedback. An offset-compensation capacitor sits between each summing node and its inverter gate. During autozero (cycles 0 and 1) each inverter is shorted input to output, the summing nodes are held at vss and the output plates of the feedback capacitors are held at vocm, so both outputs start the kernel at vocm and neither the inverter offset nor the trip-point mismatch of the two halves reaches the output.

In cycle 20 valid rises and the comparator's input capacitors, which held vth and vref, move to outp and outn. The comparator is strobed in cycle 21, and pass is valid from cycle 22 until the next start or power-down.

| cycle | action |
|---|---|
| 0 to 1 | autozero, feedback capacitors' output plates at vocm |
| 2 + 2p, 3 + 2p | pixel p, one packet a cycle while the packets taken are fewer than abs(w_p) |
| 20 | outputs settle, valid rises, comparator inputs move to the outputs |
| 21 | comparator strobe |
| 22 to 23 | pass valid |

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
