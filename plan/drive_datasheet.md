# Drive and array

drive turns the clock and the outputs of seq into the switch gates of the array, the amplifier, the CMFB and the comparator. It is built from 180 hand-drawn MOS (179 sg13_lv devices and one sg13_hv_pmos header), two rppd resistors and three cap_cmim capacitors, with no kit standard cells. It also carries the supply of seq (vdds), which it cuts while en is low, and it isolates every output of seq on the always-on rail. Both schematics are generated from device tables by xschem/gen/drive.py and xschem/gen/array.py (`make schematics`), and the reason for each size is written beside the device.

## Phases

The clock enters through a NAND3 with arm and hold_b, so the phases stop in power-down and until the wake-up count releases hold. Its output a_b and the inverted clock a each drive one rppd (0.5 um wide, 62 um from a and 99 um from a_b) into a 5.72 um square cap_cmim. Each RC node is read by a NAND with a 4 um PMOS against a 0.3u/1u NMOS, which trips near vdd - |Vtp|. A slow PMOS then shortens the stage that the wcs passives lengthen, so the delay moves little between ss_cold and ff_hot.

    p1 = nor(p1_b, a_b)          p1x = nor(h1, a_b)          h1 = nand(rc1, arm)
    p2 = nor(p2_b, ck)           p2x = nor(h2, ck)           h2 = nand(rc2, arm, hold_b)
    bt = nor(p2_b, xp_b, ck)     bx = nor(p2_b, xn_b, ck)
    pa_k = p1x and sel_k         rb = p1x and take           sh = p2x and xfer

p1 is bs in the array and the phase-1 switch of the CMFB. ck is the clock gated by pd, high in power-down. bt and bx open with p2 on the clock edge, one gate before the input plates, which gives the bottom-plate lag inside the dead time. The input-plate drivers are a NAND2 and an inverter behind p1x or p2x, sized to close fast and open late.

## Array

Each pixel has one transmission gate onto the input plate ia (4u/1u NMOS, 8u/1u PMOS), and vref has one gate onto ib. The sign of a packet is applied on the amplifier side: in phase 2, bt connects xa to sump and xb to sumn, and bx connects xa to sumn and xb to sump. bs holds xa and xb at vss in phase 1. Half-width compensation devices on ia and ib, with source and drain on the plate and gated by rb_b and rb, take back the channel charge of the gates that open at the end of phase 1. Without them, xa is driven below vss at ff_hot and bs and the inactive crossed switch leak charge from the packet. The vocm switches of the Cout output plates are three times their first size (MNVP and MPVP 6u/12u).

## Sequencer supply and isolation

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

## Ports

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

## Timing

The drive bench (benches/drive.sp) runs drive on the array with the gate loads of the amplifier, CMFB and comparator, seq outputs from sources 1 ns after their clock edge through 1 kOhm, and packets of both signs and a weight of 2. Dead time is the smallest gap at 50 % of vdd between any phase-1 switch (p1, pa_k, pa_k_b, rb, rb_b) and any phase-2 switch (p2, bt, bx, sh, sh_b). The window of a phase runs from the last of its switches closing to the first opening. The lag runs from the amplifier-side switch falling through 0.3 V to the first input-plate signal leaving its rail.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| dead time | 3 ns | 3.35 ns | 4.05 ns | 3.21 ns |
| phase window | 45 ns | 45.87 ns | 45.10 ns | 45.85 ns |
| bottom-plate lag | | 0.049 ns | 0.099 ns | 0.029 ns |
| supply current, a packet every cycle | | 10.0 uA | 8.3 uA | 13.6 uA |

Each column is one run of `signoff sim signoff/julvex.toml drive --corner CORNER` on the schematic, about 16 s of CPU each. The crossings of the passives against the transistors were not run.

## Rail-up

The rail-up bench (benches/railup.sp) runs drive with seq as kit cells from the cut rail. en rises between clock edges at 133 ns, the wake-up count releases hold, and en falls again in phase 1 at 1.145 us. switch_mv is the largest move of any switch gate towards its wrong state while the rail is cut or rising and from 5 ns after en falls. The deck sets reltol = 1e-4 itself, which overrides the configuration's 1e-3 because its .option line comes later.

| figure | tt |
|---|---|
| switch gate towards its wrong state (railup_isolation, at most 50 mV) | 3.04 mV |
| hold falls after arm | 9.47 clock cycles |
| arm after en | 40.6 ns |
| vdds when arm rises | 0.774 V |

`signoff sim signoff/julvex.toml railup --corner tt`, 267 s of CPU. The row is held at tt only.

## Power-down

| figure | tt |
|---|---|
| whole circuit in power-down, clock running, seq as kit cells behind the header | 0.0127 uA |

`signoff sim signoff/julvex.toml powerdown --corner tt`, 74 s of CPU. The figure that the specification holds is at ff_hot.
