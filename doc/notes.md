# Design notes

Each entry is a failure met while designing, with its cause and the fix taken. Figures name the bench and corner that gave them. They come from schematic simulation unless the entry names the extracted core.

## Amplifier

**Wide single fingers gave a tenth of the current.** An sg13_lv device of W = 32 um drawn as one finger carried about a tenth of the current expected from its W/L. Fingers of 4 um or less behave as expected, so every amplifier device is split into fingers of at most 4 um.

**The foot in triode removed the common-mode loop.** With a narrow NMOS in each inverter the foot was left 0.05 V of drain voltage and the CMFB loop gain was 0.29 at tt. The NMOS of each inverter was widened (a 3u/1u over 16u/1u self-cascode) so the foot keeps 0.17 V at tt, and the loop gain rose to 3.9.

**A single NMOS cannot reach the gain target.** An NMOS alone gives an intrinsic gain of 30 to 50 at any length in this kit. Each inverter device is a self-cascode pair of L = 1 um, which raises the output resistance 5 to 10 times with 0.2 V or more across it. The amp bench reads a lowest gain of 123 over +-200 mV of swing at tt.

**One shared gate per half gave neither headroom nor swing.** With one gate per half at the output's quiescent level, both top devices stay saturated only while the output is within about Vth_n + |Vth_p| of the gate, which is near 0.4 V at ff_hot, while the stack needs Vgs_n + |Vgs_p| plus the head and foot, which does not fit 1.08 V at ss_cold. The first cut showed both: at ss_cold the self-cascodes took 0.93 V at 5 uA, the foot was in triode and the common-mode loop had no unity crossing (gain 0.51), and at ff_hot the top NMOS left saturation at the low output, so the lowest gain was 27 (amp bench). vocm cannot mend both. Each half now has separate PMOS and NMOS gates, each with its own offset capacitor. The PMOS gate is autozeroed to the output, the NMOS gate to vgn from a replica of the foot and the NMOS self-cascode, the PMOS pairs sit on an rppd head, and vocm is vdd / 2. The lowest gain is now 282 to 475 over the corners and crossings (amp bench).

**The gate-drain overlap bypassed the offset capacitor.** The inverter gate, not the summing node, is the virtual ground. The 14.3 fF of overlap of the 16 um top devices coupled each output onto its gate past Cc, so the summing node sat at -0.033 vod at tt and every packet lost about 5 % (full scale 372.8 mV against 400 mV, fullscale bench at tt). Each top device now has a dummy of the same type and half its width, with source and drain on the opposite output. It cancels the overlap at every corner and shrinks with it after extraction. The amp bench reads sum_ratio of -0.0023 to -0.0046 over the corners and crossings, against -0.0325 before, which leaves only the finite-gain term.

**The gate autozero switches did not settle at ss_cold.** The negative Sobel edge read -172.34 mV at ss_cold on the schematic (sobel bench, 5.43 mV of error) and -164.95 mV on the first extracted core (core bench, 12.8 mV), while the positive edge and both full scales were close. The negative edge is the second kernel, so it starts two cycles of autozero after a kernel that left the outputs 174 mV apart. The 0.3u transmission gates from each output to its PMOS gate and the 0.3u NMOS switches from vgn conduct weakly at mid-rail at ss_cold, and at the end of the autozero the PMOS gates were still 8.1 mV apart and the outputs 52 mV (extracted core bench, ss_cold). Those six switches are now 1.2u. The outputs then agree within 0.3 mV at the end of the autozero, the negative edge reads -176.77 mV on the schematic (sobel bench, ss_cold) and the core bench on the extracted core 3.51 mV at ss_cold. The nominal offset at tt did not move (0.272 mV against 0.274 mV, offset bench on the schematic).

**ntail followed mismatch several times over.** A replica foot a few thermal voltages below its saturation voltage moved its drain by about three times its own threshold error, and a 30-seed mismatch run of the autozero operating point gave ntail a sigma of 8.3 mV at ff, 85 C, 1.08 V, against the 19 mV that the top NMOS kept at the low output. The foot and its replica now run in deep triode with more overdrive, and the replica devices are larger. The same run over 60 seeds gives a sigma of 2.1 mV.

**Loop gain below 100 at the low output at 85 C.** With a 4 kOhm head, a 6u bottom NMOS and ntail near 86 mV the differential loop gain at 10 kHz at ff, 85 C, 1.08 V was 51 to 59 with the outputs at vocm +- 200 mV. A 1.1 kOhm head, the foot in deep triode (ntail 37 mV) and a 3u bottom NMOS raised it to 90 in the half at the low output, 131 at the high output and 143 at mid-swing, and ff_hot gives 93. The top NMOS keeps 33 mV above its saturation voltage there, so the limit is its output conductance at 85 C, not headroom. Longer NMOS devices lowered the gain, because their larger gates load the offset capacitor's divider. The specification's 40 V/V holds with a wide margin, and the fullscale bench shows what the gain costs.

**The CMFB has little authority over the foot in deep triode.** The foot's transconductance in triode follows its drain voltage, so the loop broken at the foot gate alone reaches only 0.11 to 0.15 (amp bench). The common mode is held by the charge on Cout through the offset capacitors and both gates, a loop of 6 to 8 at low frequency with 87 to 93 deg of margin, and the switched-capacitor CMFB trims it. The outputs leave autozero at the PMOS diode level and start a kernel at vocm + (V_az - vocm) / (1 + T), 30 mV above vocm at ff_hot and 13 mV at tt, and a common-mode charge from the array stays on the outputs for the kernel.

**Vectors vanished between analyses in the amp bench.** In an ngspice control block a let belongs to the plot of the last analysis, so values taken from the autozero operating point were gone after the transient, and a failed analysis left old values in place. Values that must outlive an analysis are kept in shell variables, every result starts from a sentinel, and the bench prints an error line in place of a figure whose sentinel survives.

**make symbols kept a symbol whose pins had changed.** xschem refuses to load a schematic whose pins differ from its existing symbol, so make_symbol exited with code 10 and left the old amp and cmfb symbols. The old symbols were removed before `make symbols`.

## Bias

**Start-up from a supply ramp took 1.01 us at ss_cold.** During the ramp the start-up latch settled in its running state before the core had started, so the core had to leave its zero-current state on its own. The pull-up that charges the latch's second node was made weaker (0.15u/4u) and that node was given 2u/1u of gate capacitance, so the latch now waits for the core. The bias bench reads 0.33 us at ss_cold.

**Power-down leakage of 45 nA at ff_hot.** Long NMOS devices in this kit leak about ten times more than short ones when off (5.6 nA against 0.5 nA at W = 0.3 um). The 2u/2u mirror branch was cut by a series switch, the start-up pull-up is disconnected in power-down, and every NMOS that is off in power-down has L = 0.13 um. The bias block then leaks 2.9 nA at ff_hot.

**Unit devices widened the current spread.** Four 0.5 um unit devices in the beta multiplier spread the reference current over 0.68 to 1.5 uA across corners, against 0.80 to 1.33 uA for one 2 um device, so the single device was kept.

**rppd substrate pin.** The kit's rppd symbol connects its body to sub! by default, which nothing drives. The body of every resistor is set to vss.

## Comparator

**The decision moved with the threshold.** The trip point moved by up to +55 mV at a threshold of -200 mV at ss_cold. The strobe's common-mode kickback became a differential error through the outer-plate switches, whose first size (0.5u/0.13u) was about 140 kOhm at 0.6 V at ss_cold and differed with the level passed. The switches were lengthened to L = 0.5 um (about 15 kOhm) and the latch tail weakened to 0.3u/1u. Neither change alone was enough. The trip point is now within 10 mV of each threshold at every corner run.

## Drive

**A delay line of 23 delay cells made the whole circuit too slow to simulate.** The first phase generator tapped one line of 23 sg13g2_dlygate4sd3_1 cells for the lag and dead time. Every clock edge then ran 46 transitions through the line, which set the timestep of the whole-circuit transient: 1.5 us of the Sobel bench took 135 s of CPU at tt, mostly in 6400 timepoints. The line also drew about 8 uA at 10 MHz and leaked 12 to 14 nA a cell at ff_hot. It was replaced by three taps, each an rppd resistor into a 50 fF cap_cmim followed by two inverters. The same 1.5 us then took 49 s. The taps measure 2.1, 4.7 and 2.0 ns at tt, 1.7, 3.9 and 1.6 ns at ff_hot, and 3.0, 6.2 and 2.8 ns at ss_cold in a chain run alone, and the chain draws 3.8 uA at tt.

**Phase width below 45 ns at ss_cold.** Each phase of the first generator was the half period less the lag and the dead time, and its taps moved by 60 to 75 % between ss_cold and ff_hot, so the windows came to 37.4 to 42.6 ns. In the reworked drive each clock edge drives one rppd into a cap_cmim, read by a NAND with a strong PMOS and a weak long NMOS that trips near vdd - |Vtp|. A slow PMOS then shortens the stage that wcs passives lengthen, and the stage moves by about 13 % between ss_cold and ff_hot. The amplifier-side switches open with the phase on the clock edge and the input plates one gate later, so the bottom-plate lag sits inside the dead time. The drive bench reads dead times of 3.35, 4.05 and 3.21 ns and windows of 45.87, 45.10 and 45.85 ns at tt, ss_cold and ff_hot.

**Phase window below 45 ns at ff with wcs passives (open).** The phase stage follows the passives and its reader the transistors, so the crossings that pair them against each other move the stage both ways, and the window and the dead time trade against each other. Three sizings were run: rppd of 80 and 88 um behind the skewed readers gave windows of 44.8 and 45.0 ns at ff with wcs passives and a dead time of 2.45 ns at ss with bcs passives (trial of the drive plan); 100 um gave windows of about 43.8 ns and a dead time of about 3.0 ns (review deck of one stage and reader); 62 and 99 um, as built, give 44.29 ns and 3.01 ns (make crossings). No length holds both limits at both crossings. The dead time was kept, because an overlap of the phases would short the summing nodes, and the window stands open in the pending list.

**Kit cells made drive the bulk of the simulation.** drive held 280 of the 433 MOS as kit cells, and 18 pixel gates each needed their own driver. The sign of a packet now moves to the amplifier side of the array (bt and bx), each pixel has one gate onto ia, and drive is 180 hand-drawn MOS. A single Sobel kernel with wake-up fell from 306 s to 99 s of CPU at tt with Gear integration.

**Channel charge drove the floating plate below vss.** With the sign on the amplifier side, the pixel gate's channel charge pulled the amplifier-side plate to -0.23 V at ff_hot before bt or bx closed, and bs and the inactive crossed switch then leaked 1.44 fC of the packet (a deck of one packet). Half-width compensation devices on ia and ib, gated by rb_b and rb, take that charge back and also balance the two plates.

**Schematic notes out of step with the sizes.** The notes beside the header gate and p1x disagreed with the sizes drawn. drive and array are now generated from device tables by xschem/gen, which write each note next to the size that it explains.

## Sequencer

**Double clock edges through the bridge.** An adc_bridge with in_low below in_high passes x between them, and Icarus counts 0 to x to 1 as two rising edges. The bridge has one threshold at vdd / 2.

**Outputs 2 ns late in d_cosim.** The bridge and d_cosim each add 1 ns by default. The bridge is set to 10 ps and d_cosim to 500 ps, close to the cell netlist at tt.

**The clock gate was split by synthesis.** ABC turned the AND of the latch-and-AND clock gate into duplicated NAND gates. seq.sv instantiates sg13g2_dllrq_1 and sg13g2_and2_1 by name for synthesis.

**Glitches at the end of a kernel.** The decoded az, clr, hold and valid could glitch when the run, done and count bits changed together, and an az glitch would erase the held result. These outputs are now flip-flops loaded with their next-cycle value. seq now holds 17 flip-flops and 228 cells (1,786 MOS): the sign of a packet is registered as xp_b and xn_b on the falling edge, and pre is gone. The limit of 16 came from leakage, which the header of seq's rail now removes.

**Clock current in power-down.** Clock pins toggling in power-down drew 0.54 uA at tt. The clock inside seq is held high while en is low, and seq then draws 0.026 uA at tt.

**A start with bad weights restarted the wake-up count.** Found by the logic testbench and fixed in seq.sv.

**Power-down leakage at ff_hot.** Measured per cell at ff_hot, a flip-flop leaks 21 nA and a plain gate 0.5 to 9 nA, about three times the first estimate, and the powerdown bench read 1.50 uA at ff_hot. seq now sits on its own rail behind an sg13_hv_pmos header of 100u/0.45u, which leaks about 1 nA at ff_hot against 10 nA for an sg13_lv device of the same on-resistance. Every seq output is isolated in drive with its reset value, and seq's en is held low until a rail sense sees its rail up.

**Timestep too small while seq's rail rises.** With seq as kit cells, the rail-up bench stopped at tt with 'timestep too small' on node clk 3 ns after en rose, at reltol = 1e-3. It stopped the same way with a 1 Ohm clock source, 100 fF on clk, other clock edges, other gmin, rshunt, itl4, vntol and abstol, maxord = 2, KLU and reltol = 3e-4, and the node named moved to vdds when vdds was driven from a source. No circuit fault was found, so the stop follows the cells of seq while their rail moves. The rail-up deck sets reltol = 1e-4 itself, and its .option line comes after the configuration's. The tt run then completes in 267 s of CPU.

**The same stop in the active bench.** The active bench ran seq as kit cells behind the header in the whole circuit, and stopped with 'timestep too small' on node vref: at 53 ns with en raised from the start, and at 128 ns with en at 100 ns, with trapezoidal or Gear integration, with maxord = 1, with a maximum step of 2, 1 or 0.5 ns (the last got to 1.42 us), and at reltol = 1e-4 (2.32 us). A 1 pF capacitor on vref left the time of the stop unchanged to six digits, so vref is only the first node that failed its test, not the cause. Running the cells beside the co-simulated macro on vdd worked but took over 15 minutes of CPU, because every timepoint of the analog blocks then evaluated 1,786 more MOS. The active bench now simulates the macro with seq co-simulated and then seq's cells alone on an ideal supply from the same pins (benches/seq_current.py), at the same corner, and adds the two currents (30.3 and 6.3 uA at tt). The header's own drop does not change the mean current.

**The flow looked for its tools in its own tree.** Outside its own shell set-up, OpenROAD-flow-scripts takes openroad, sta and yosys from $FLOW_HOME/../tools/install, which is empty on these machines. flow/run.sh passes OPENROAD_EXE, OPENSTA_EXE and YOSYS_EXE from the PATH and runs the flow's Makefile from build/flow, so nothing is written into the flow's tree.

**ABC was given a clock period of 0.** The platform reads the period from the SDC with a pattern that matches only `set clk_period N` or a literal `-period N`, and the first constraint wrote `-period $period`. The SDC now sets clk_period. With ABC's area script the netlist came out the same either way.

**Pin access took most of the flow.** With the platform's own tracks, which miss the cells' grid, pin access took 158 s and the whole flow 609 s of CPU. flow/tracks.tcl puts Metal1 to Metal5 on the cells' pitches of 0.48 um and 0.42 um, and the flow takes about 230 s.

**check_setup passed with an unconstrained input.** It returns without an error when it only warns, and it passed while en had no input delay. The bench writes `check_setup -verbose` to a file at each corner and fails when the file is not empty. en has an input delay of 0 beside its false path, which only keeps every input constrained.

## Layout

The core is drawn by layout/core.tcl in Magic with the kit's device generators. The script sources one file a block (amp.tcl, cmfb.tcl, array.tcl, with the shared drawing procedures in common.tcl), places the array on the left and the CMFB and amplifier on the right, and routes every net that two blocks share through one channel between them, a Metal3 track a net with Metal2 stubs to the block pins. `make layout` writes build/layout/core.gds and, from separate runs of the same script, amp.gds, cmfb.gds and array.gds for the block benches of the macro.

**Generator sizes.** The MOS generator's w is the width of one finger, so a 32u device of 8 fingers is drawn as w 4 nf 8. A 0.3 um device with the default gate via broke M1.b, M2.b and V1.b, so the small switches are drawn with viagate 0 and their own gate stub and via. The generator's strips on small devices and lone via pads fell under the 0.144 um2 minimum area of Metal2 to Metal4 (M2.d), and every such pad is now a 0.4 um square. Unused gate contacts were widened to the 0.09 um2 Metal1 minimum. PMOS cells abutted under one NWell put their pSD 0.26 um apart (0.31 um needed), so they are placed 0.1 um apart.

**Contacts on multi-finger gate straps.** With conn_gates the Metal2 gate strap is a comb, and taps between finger pads left 35 nm notches (M2.b). Every tap is now centred on a finger pad. Via pads centred on a gate strap came 5 nm too close to the diffusion strips, and the via centre is moved 5 nm into the strap.

**rppd.** Magic writes rppd without EXTBlock (111/0), and LVS then did not see the head resistor of the amplifier. layout/extblock.py adds one EXTBlock rectangle a resistor, the body and its heads grown by 0.18 um, after Magic has written the GDS. DRC passed without it.

**A second GDS in one Magic session lost the rppd's pSD.** Writing amp.gds after core.gds in the same session gave an amp without pSD over the resistor, so the resistor was not extracted and the amp bench failed on a singular matrix. Each GDS is now written by its own run of the script (CELL=amp).

**A Magic error left an old GDS.** A Tcl error in the script ends Magic without a non-zero exit code, and the first core.gds came from a run before the error. `make layout` now deletes the GDS first and fails on an error line or a missing file.

**Ports on a piece of their own.** The first top level put the core's port labels in a row below the amplifier. vocm and az2_b had channel tracks that ended below that row, so their labels sat on separate pieces of Metal3. Standing alone, the array had passed LVS because its two vocm pieces carried the same label. Each port label now sits at the middle of its own track.

**Couplings in the first array routing.** All top-plate tracks ran on Metal4 0.21 um apart, which gave 13.4 fF from sump to sumn and 11.8 fF from xa to sump (Magic's extraction). The tracks now run under the dummy rows with vss between them and the buses are separated by vss lines, giving 3.8 fF and 1.1 fF. An extra vss line balanced sump and sumn within 0.9 fF.

**Couplings in the first amplifier routing.** Adjacent lines in the lower channel put 10.3 fF between hold and vcmfb and 2.0 fF between vgn and sumn, and az1 ran beside the drop of outp (1.8 fF). The lines were reordered and the drop moved under its switch pad (0.5 fF). A 2 um gap between the offset capacitors at the axis cut sump to sumn from 3.7 to 2.7 fF.

**Gate coupling to the own output (CR3).** The overlap dummies match the top devices' overlap by construction, but the extracted wiring did not match: each PMOS gate saw 1.53 fF to its own output and 0.60 fF to the other, each NMOS gate 2.23 and 0.75 fF, most of it inside the top devices themselves. On the extracted amp this moved sum_ratio from -0.0052 to -0.0080 at ff_hot against the +-0.009 row, and the lowest gain from 299 to 240 (amp bench, ff_hot, the Cw lines of the extraction removed and kept in turn). A Metal2 stub of the opposite output now runs 0.21 um beside each gate strap, 3.70 um at the PMOS gate and 6.00 um at the NMOS gate, at about 0.235 fF/um in Magic's extraction. Own and opposite couplings now agree within 0.004 fF on all four gates, and the amp bench on the extracted amp reads sum_ratio -0.0041, -0.0038 and -0.0052 and a lowest gain of 348, 368 and 298 at tt, ss_cold and ff_hot. The stubs balance Magic's sidewall value. If that value is high for the process, they over-neutralise in the same proportion.

**CR3 figures of the extracted core.** From the extraction of the core in the sign-off run of the core configuration (Magic, capacitance only), printed by `python3 layout/couplings.py build/signoff/core/netlists/core.spice`, in fF:

| net | total | outp | outn | az1 | az1_b | az2 | az2_b | hold | bt | bx |
|---|---|---|---|---|---|---|---|---|---|---|
| pgate_p | 19.88 | 1.79 | 1.80 | 0.08 | 0.08 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| pgate_n | 19.88 | 1.79 | 1.79 | 0.08 | 0.07 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| ngate_p | 23.35 | 2.24 | 2.24 | 0.05 | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | 0.00 |
| ngate_n | 23.37 | 2.23 | 2.23 | 0.05 | 0.00 | 0.00 | 0.00 | 0.01 | 0.00 | 0.00 |
| sump | 74.26 | 0.15 | 0.30 | 0.47 | 0.20 | 0.05 | 0.00 | 0.21 | 0.23 | 0.14 |
| sumn | 80.84 | 0.25 | 0.15 | 0.53 | 0.18 | 0.26 | 0.01 | 0.33 | 0.17 | 0.10 |

No gate couples more than 0.08 fF to a control line, and p1, p1_b, p2 and p2_b reach none of the gates (0.00). The summing nodes see 0.19 and 0.11 fF from p1, which is bs of the array. The extracted Cgd of the top devices, read from an ngspice operating point at tt with vgs = vds = 0.6 V, is 14.3 fF of overlap for MNTx (48u/1u, 12 fingers) and 8.4 fF for MPTx (32u/1u, 8 fingers) with pre_layout = 0, against 20.3 fF and 12.7 fF with pre_layout = 1 as on the schematic. The overlap dummies are the same devices and fall by the same fraction.

**Gain lost in extraction.** The core bench at tt read +173.00 and -174.15 mV against +-177.78 mV on the first extracted core, 4.78 mV of error against 1.12 mV on the schematic. Rerunning that deck with groups of Cw lines removed from the extracted netlist gave: without any wiring capacitance +176.26 mV, without the gate-output couplings +174.08 mV, without the 11.2 fF from each summing node to its Cout bottom plates +175.12 mV, without the 1.06 fF from xa to ia +171.35 mV. The fringe between top and bottom plate of each unit (1.24 fF a Cout unit, 1.06 fF on the Cin units) therefore nearly cancels in the ratio, and the gate-output coupling was the largest term that the layout could remove. With the stubs the core bench reads 3.73 mV at tt.

**Every finger an instance.** Magic writes each finger of a multi-finger MOS as a device of its own, so the extracted core held 205 MOS against 104 on the schematic (14 of them the layout's dummies), and one Sobel kernel with wake-up took 104 s of CPU at tt against the 90 s allowed (15,099 iterations, 93 s of device load). `make extracted` takes the sign-off tool's own extraction (`signoff extract`, which names the nets as the schematic does) and merges the fingers of each device into one instance with ng, summing widths, junction areas and perimeters, and drops the dummies, whose terminals all sit on one net (layout/merge_fingers.py). The benches simulate that netlist, which holds all of Magic's capacitance and matches the schematic. It has 93 MOS, and the same kernel takes 85 s. The core bench at tt reads 174.62 and -175.77 mV on it, against 174.02 and -175.20 mV on the netlist as Magic writes it. With every junction area removed, so that the kit estimates them all, the two read 174.87 and 174.23 mV, so most of the 0.6 mV comes from the kit's devices with ng against separate fingers, and the rest from the junction estimates that the kit adds where Magic gives a device no area.

**Block benches on fingers as separate devices.** The amp bench and the model's block bench ran the amp and cmfb as Magic writes them, each finger a device (107 MOS in the amp alone), while the whole-circuit benches ran the core with its fingers merged. The amp bench took 43 s of CPU at tt. `make extracted` now merges the fingers of the amp, cmfb and array written alone as well (33, 20 and 40 MOS), and every bench of signoff/julvex.toml and signoff/drive_crossings.toml simulates the merged netlists. The amp bench takes 22 s at tt. Its figures moved with the devices: the lowest gain from 346 to 387 and sum_ratio from -0.0042 to -0.0032 at tt, because the kit's multi-finger device is not the same as eight single fingers with their own edges. The model's block bench followed (k from 0.0037 to 0.0042 down to 0.0030 to 0.0032 at tt), and its Sobel output moved from 175.41 to 176.00 mV against 174.62 mV on the transistors, so the model's agreement at tt went from 0.79 to 1.38 mV. The merged netlists are kept, because they are the same devices as the merged core against which the model is compared. The drive bench did not move (dead time 3.13 ns and window 45.02 ns, worst corners).

**The amp bench's operating point on the extracted amp.** With the extracted amp and cmfb, the autozero operating point at the start of the amp bench fails gmin and source stepping at tt and ss_cold and converges only through ngspice's transient fallback, which the sign-off tool notes. The amplifier in autozero has no latch, the bench checks that the PMOS gates settle above 0.1 V, and the gain and the summing-node ratio come from the transient that follows. It is left so and noted here.

**Junction areas of extracted devices.** Magic gives a node's whole diffusion area and perimeter to one of its devices and as = 0 to the others. The kit's sg13_lv subcircuits compute their own junction estimate where as is zero, so the junctions of a node shared by several devices are counted once in Magic's total and again in the kit's estimate for the other devices. This is left as it is: it adds capacitance to driven nodes, which is pessimistic for settling, and the sign-off tool simulates the netlist that Magic writes.

## Whole circuit

**Simulation time.** The first cut cost about 60 to 85 s of CPU for each microsecond of the whole circuit at tt (the Sobel bench of 7.3 us took 617 s), and one run of CI in a fresh clone took 372 CPU-minutes. A single Sobel kernel with wake-up took 15,865 timepoints and 66,600 Newton iterations, and drive held 280 of the 433 MOS. Three changes brought the cost down: drive of 180 hand-drawn MOS with the sign on the amplifier side of the array (the same kernel in 32,788 iterations), a wake-up count of 12 cycles with the first kernel at 1.65 us, and trapezoidal integration at reltol = 5e-3 (15,714 iterations, checked against Gear at reltol = 1e-4: Sobel kernel 176.50 against 176.63 mV, nominal offset 0.274 against 0.270 mV). A maximum step of 1 ns, slower clock edges (1 ns) and slower sequencer edges (400 ps) did not help: they cost 10 % more iterations or saved 1 %. The drive bench keeps reltol = 1e-3 for its edge times, and the rail-up bench reltol = 1e-4.

CPU time of each bench at tt (user and sys of `signoff sim signoff/julvex.toml BENCH --corner tt --samples 0`, four runs at a time on this machine):

| bench | simulated | CPU |
|---|---|---|
| sobel | wake-up and 2 kernels (6.8 us) | 88 s |
| offset | one sample, wake-up and a kernel | 48 s |
| wakeup | 3.5 us, no kernel | 36 s |
| powerdown | seq's cells behind the cut rail | 74 s |
| active | macro, then seq's cells alone | 337 s |
| testmode | 6 kernels (17.2 us) | 253 s |
| kernels | 6 kernels (17.2 us) | 249 s |
| fullscale | 2 kernels | 110 s |
| railup | drive and seq's cells at reltol = 1e-4 | 261 s |
| amp | | 12 s |
| bias | | 5 s |
| drive | | 16 s |
| logic | Icarus benches | 4 s |

`make run`, one Sobel kernel with wake-up, takes about a minute.

With the extracted core (fingers merged), on a later machine and six benches at a time, the CPU at tt was: active 523 s, testmode 386 s, kernels 393 s, fullscale 158 s, one offset sample 86.5 s, railup 429 s. The railup bench holds no part of the core and took 429 s against the 261 s above, so that machine ran about 1.6 times slower, and the core's extraction itself adds little. One Sobel kernel with wake-up (`make run`) took 85 s there, run alone, against 104 s with every finger an instance and 83 s with the core's schematic. The offset row runs 30 samples and is the largest part of CI.

**CI over its CPU budget.** With the model bench, its planted fault and the flow of seq, the run of .ci/run in a fresh clone of commit 8e2ad7b took 125.7 CPU-minutes (7459 s user and 83 s sys) against the 120 allowed, although the offset run already ended 30 ns after its sample and the block benches ran on merged fingers. Two runs of the rail-up bench on this machine took 384 and 398 s, against 331 and 390 s in the run before, so the machine itself varies by about 10 %. The whole-circuit benches now run at reltol = 1e-2. The Sobel bench at tt then reads +174.656 and -175.654 mV against +174.620 and -175.685 mV at 5e-3 and takes 128.5 s of CPU against 157.5 s, and the nominal offset sample reads -0.192 mV against -0.216 mV in 65 s against 75 s. Mean currents need more: seq's cells alone read 6.72 uA at 1e-2 against 6.31 uA at 5e-3, so the active and powerdown decks and seq's cells keep 5e-3. Looser settings did not serve seq's cells: at 2e-2, or with a maximum step of 50 ns, their run stopped with 'timestep too small' on start. A maximum step of 20 ns (3 % faster), trtol = 14 (slower) and itl4 = 30 (no change) were tried on the offset sample and left out. The next run of .ci/run in a fresh clone (commit aed16eb) took 100.1 CPU-minutes (5928 s user and 79 s sys) and 23.7 minutes of wall time. Measured alone on this machine: the amp bench 61 s for its three corners, the model bench 106 s, the flow of seq about 260 s (user and sys), one offset sample 65 s, the Sobel bench at tt 129 s, the active bench 496 s (most of it seq's cells alone), the powerdown bench at tt 124 s, and one Sobel kernel with wake-up (`make run`) 47 s.

**Timestep too small on vth.** The testmode bench stopped at 12.92 us of its tt run with 'timestep too small' (step 6.25e-21 s) on node vth, and the stop repeated exactly in a second run. vth is the threshold pin, fed from the bench through 1 kOhm, and carried only about 7 fF of its own: the comparator's sampling switches and 5 fF of wire. Every other node before it in the node list converged, so Newton failed on vth itself while the rest of the macro was quiet (the stop fell on the first phase tap's ramp, with ap 0.84 uV from vth). A charge error of a fraction of a femtocoulomb on a node that small is already more than the convergence tolerance, and the comparator's 41 fF sampling capacitor is switched straight onto it in every kernel. The fix is in the comparator: vth carries 200 fF of cap_cmim at its input, which also keeps the sampling kickback off the threshold line of the user. The same tt run then completed with all six pass bits right (errors = 0). Of the two trapezoidal runs of the first cut that stopped, the offset sample stopped at 4.12 us, the moment valid rises and the comparator's input capacitors move from vth to the outputs. Its node was not recorded.

**Gain error at full scale.** The fullscale bench read +372.8 and -373.4 mV against +-400 mV at tt, a gain error near 7 %, although the amplifier's lowest gain there was 123. The cause was the overlap of the inverter's top devices, which made the gate and not the summing node the virtual ground (see the amplifier entry on the overlap bypass). With the overlap dummies the single Sobel kernel at tt reads 176.5 mV against 177.8 mV (sobel bench, nk = 1, tt).

**Trapezoidal integration.** With the reworked drive, trapezoidal integration at reltol = 1e-3 was checked once against Gear at reltol = 1e-4 at tt. The single Sobel kernel gave 176.49 mV against 176.63 mV, and the nominal offset 0.280 mV against 0.270 mV, so both agree within 0.5 mV. The runs took 74 s and 72 s of CPU against 185 s and 186 s, and Gear at reltol = 1e-3 took 99 s for the Sobel kernel. The benches now use trapezoidal integration. In the first cut trapezoidal integration had moved the vth stop to other runs; with vth decoupled it no longer stops.

## Model

The entries below come from the model bench (`signoff sim signoff/julvex.toml model`, extracted amp, cmfb and core) at tt unless they name another corner.

**Gate capacitances on the wrong terminal.** The first parameters put 70.9 fF from each PMOS gate onto its own output against 13.0 fF onto the opposite one, and the model's Sobel output came to 151.5 mV against 174.6 mV on the transistors. PSP reports cgs and cgd by the direction of the current, not by the order of the pins, and half of the top device's fingers are drawn with the output on the source pin, so their 14.4 fF of intrinsic gate-source capacitance was counted on the output. The block bench now prints the voltage of every terminal net at the operating point, and each device's drain is taken as the terminal that the current leaves (the lower one for a PMOS). The PMOS gate then sees 13.03 fF on its own output and 12.98 fF on the opposite one.

**The residual read through the NMOS gate was near zero.** With the terminals right, the residual through the PMOS gate was 0.0037 and that through the NMOS gate 0.0001, while the block bench measured 0.0037 to 0.0042 on the summing node. The gates couple strongly to the middle nodes of their self-cascodes (149 fF at the PMOS gate, 63 fF at the NMOS gate), and those nodes are not still: the NMOS middle node follows 2.7 % of the output and the PMOS one 0.2 %. The block bench now reads both middle nodes at every level, and the model carries each as a coupling that follows its share of the output. The two gates then give 0.0041 and 0.0040 at the middle of the swing.

**The model read 0.8 mV high against the transistors.** With the settled residual alone, the model gave 175.97 mV for the Sobel edge against 174.62 mV. At the end of phase 2, when the array opens Cin's plate, the summing node still holds 2.6 % of that packet's output step (block bench, the summing node read at the end of the packet's phase 2 against the end of the next phase 1), and the reset of the plate takes that charge back. The model now opens the plate at the unsettled level, and reads 175.41 mV.

**No .noise result from the block bench.** The noise analysis stopped with 'Too many iterations without convergence' although the operating point before it converged. The input source named in the analysis was the pwl source of an input plate, which has no ac value, and ngspice then stops the analysis with that misleading message. The analysis now names the loop probe of outp, which has an ac value of zero.

**A gate gain of the wrong sign.** With the overlap dummies on their own outputs (the planted fault), the bypass is strong enough that the NMOS gate moves with the output, and its gain over the swing is about -70. The first parameter code refused any gain that was not positive. The formula of the residual holds for either sign, so only a gate that does not move over a step is refused.

## Kit

**Junction areas.** The kit's sg13_lv_nmos and sg13_lv_pmos subcircuits compute as, ad, ps and pd from w and ng when as is left at zero (read in the model file, libs.tech/ngspice/models/sg13g2_moslv_mod.lib). The schematics therefore leave them at zero, and the simulated devices carry the kit's own junction estimate.
