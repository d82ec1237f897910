# Amplifier design notes

Each entry is a failure met while building the split-gate amplifier and its CMFB, with its cause and the fix taken. All figures come from schematic simulation with estimated wire loads. Runs named "amp bench" are benches/amp.sp, either through `signoff sim` (tt, ss_cold, ff_hot) or as a plain ngspice deck with the same netlists and the kit's corner libraries (the crossings). ff_hot_lv is ff at 1.08 V and 85 C with typical passives.

## Foot and replica

**ntail followed mismatch by several millivolts per millivolt.** With MRF at 0.83 of the density of the vbf diode, the replica foot settled in mild triode, a few thermal voltages below its saturation voltage. There its drain voltage moves by several times any threshold error, and ntail moved by 1.5 mV for each percent of width added to MRF (operating point at ff_hot_lv). A mismatch run of the autozero operating point (30 seeds, mos_ff_mismatch, ff_hot_lv) gave ntail a sigma of 8.3 mV against the 19 mV that MNTP kept at the low output. The foot and its replica now run in deep triode. MBD is 1.2u/2u, so vbf gives MRF and MF more overdrive, and the replica chain carries about 2 uA through MRP (4u/4u, the same length as MBP 2u/4u) into MRF (4.8u/2u, twice the area at twice the current). MF stays 24u/2u at five times MRF. The same mismatch run with 60 seeds gives ntail 36.8 mV with a sigma of 2.1 mV, and a percent of width on MRF now moves ntail by 0.2 mV.

**The foot in deep triode gives the CMFB little authority.** The foot's transconductance in triode is proportional to its drain voltage, so the loop broken at the foot gate alone reaches only 0.11 to 0.15 (amp bench, every corner and crossing), against 0.65 to 0.95 with the mild-triode foot. The common mode is held by the charge on Cout through the offset capacitors and both gates, and the whole common-mode loop keeps 87 to 93 deg of margin. At the start of transfer the outputs leave their autozero level V_az and settle at vocm plus (V_az - vocm) / (1 + T), with a low-frequency common-mode loop gain T of 6.4 to 8.3. At ff_hot V_az is 0.873 V against a vocm of 0.660 V (wake-up deck), and the output common mode starts transfer 30 mV above vocm (amp bench with a common-mode print). A common-mode charge from the array stays on the outputs for the rest of the kernel, reduced by about 12 %.

## Gain at the edges of the swing

**Loop gain of 51 at 200 mV of swing at ff_hot_lv.** With the first sizing (4 kOhm head resistor, MNBP 6u/1u, ntail near 86 mV) the differential loop gain at 10 kHz was 85 at mid-swing and 51 to 59 with the outputs at vocm +- 200 mV (operating points found by a secant search on the stored gate levels, double injection at each). The top NMOS is what limits it. At 85 C an sg13_lv_nmos of L = 1 um has gm/gds of 25 to 30, and at the low output its drain kept only 19 mV above its saturation voltage, so its gds was 7.8 uS against 4.7 uS at the high output. Three changes were made, and the same search now gives 90 in the half at the low output, 131 in the half at the high output and 143 at mid-swing.

| change | ff_hot_lv, low / mid / high (loop gain) |
|---|---|
| first sizing | 59 / 85 / 51 |
| head resistor 4.0 to 1.1 kOhm, MS 4u to 8u | 65 / 88 / 69 |
| foot and replica in deep triode (ntail 86 to 37 mV) | 78 / 119 / 117 |
| MNBP 6u to 3u (self-cascode 16:1) | 90 / 143 / 131 |

The half at the low output stays below 100 at 85 C, at both supplies (ff_hot gives 93). MNTP keeps 33 mV above its saturation voltage there, so this is the device's output conductance at 85 C and not headroom. Narrowing MNBP to 2u gave 93 with 12 mV of margin, so 3u was kept.

**Longer NMOS devices lowered the gain.** MNTP and MNBP at L = 1.5 or 2 um with the same widths ran at a higher density, and the loop gain at mid-swing fell to 50 to 64 at ff_hot_lv. At L = 1.5 um with the widths scaled up by 1.5 and CCN enlarged to 25 um, it reached 108 at mid-swing and 73 at the low output, below the L = 1 um result, because the larger gate lowers the divider Cc / (Cc + Cg). L = 1 um was kept.

**The head resistor drop.** At ff_hot_lv the 4 kOhm head and the 4u/0.5u switch took 78 mV from the top of the PMOS stack. At 1.1 kOhm and 8u/0.5u they take 24 mV, and MPTP keeps 85 mV above its saturation voltage at the high output. The cost is a higher autozero level V_az, which adds 6 mV to the common-mode error at the start of transfer at ff_hot, and 1.4 nA more power-down leakage.

## Testbench

**Vectors vanished between analyses.** In an ngspice control block every let belongs to the plot of the last analysis, so values taken from the autozero operating point were gone after the transient, and the transfer operating point ran with its gate sources at 0 V. Values that must outlive an analysis are kept in shell variables.

**A failed analysis left old values in place.** A let whose vector is missing does not change its target, so a transient that stopped early still printed a gain from the vectors of an earlier plot, and a loop whose ac run failed printed -1, which means a loop that never reaches unity. Every result now starts from a sentinel, and the bench prints an error line in place of the figure when the sentinel survives, when the transient ends early, when the autozero operating point has no gate level, or when the voltage and current runs of a loop differ in length. Braced plot names are not expanded inside an if condition, so the lengths are taken with let first.

## Tools

**make symbols did not rewrite the amp symbol.** xschem refuses to load a schematic whose pins differ from its existing symbol ("schematic pin: vbf not in symbol"), so make_symbol exited with code 10 and left the old symbol. The old amp.sym and cmfb.sym were removed before `make symbols`.
