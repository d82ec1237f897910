Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. They worked concrete cases through it by hand and reported only faults they could show. A second reading of the plan added the cases SR1 to SR3. Each fault below keeps its failing case, the fix taken, and the bench, row or test that covers it. A bench named here runs under ``signoff run signoff/julvex.toml``; where a row is still open, ``signoff/pending`` says so.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A threshold pair at (vth + vref) / 2 sits at another common mode than the signal pair at vocm. Through a shared tail the decision moves by about d^2 / (2 Vov), 75 mV at a 150 mV threshold at tt, against a 50 mV window.
     - serious
     - StrongARM behind a switched-capacitor input that subtracts vth - vref, so both latch inputs share one common mode.
     - testmode row at every corner, thresholds of -200, 0 and +200 mV
   * - DR2
     - Autozero with Cout on the amplifier output leaves each output at its own trip point. The trip mismatch of the two halves (3 sigma near 9 mV) plus injection gives 21 mV of offset against 15 mV.
     - serious
     - The output plate of each Cout is held at vocm during autozero, so both outputs start the kernel at vocm.
     - offset row, 30 mismatch samples at tt
   * - DR3
     - With the inverter gates at 0.6 V, the head and PMOS get 0.48 V at ss_cold and 1.08 V while a PMOS at L = 0.5 um needs about 0.5 V. The head leaves saturation and the CMFB loses its gain.
     - serious
     - vocm of 0.45 vdd from a switched rppd divider, inverter devices with L of at least 1 um.
     - amp row at every corner (gain over +-200 mV of swing, both phase margins), fullscale row
   * - DR4
     - The CMFB sense capacitors lose their charge in power-down. From a 0.25 to 0.45 V start error a refresh with Cr = Cs / 4 needs 14 to 17 cycles once the bias is up, so wake-up comes to 2.2 to 2.5 us.
     - serious
     - Foot gate at vss in power-down, one preset cycle across vocm and vbn, Cr of at least Cs / 2, wake-up counted in clock cycles.
     - wakeup row at every corner, bias row
   * - DR5
     - en and start had no synchroniser and no hold-off. A start at the first clock after en autozeroes an unbiased amplifier and raises valid on a wrong result, and idle autozero erased a held result.
     - serious
     - Two-flop en synchroniser, a 16-cycle wake-up count and ready, start ignored until ready and during a kernel, autozero only before the first start and in cycles 0 and 1.
     - logic and logic_reset rows, wakeup row
   * - DR6
     - The error budget was split at the 177.8 mV Sobel output, while the fullscale and kernels rows hold 40 mV at 400 mV. Scaled there it sums to about 51 mV, and at A = 40 the gain term alone is about 21 mV.
     - serious
     - Budgets at full scale, A of 70 at the output extremes as the target, the gain row taken as the lowest gain over +-200 mV of swing.
     - fullscale row at every corner, kernels row, amp row
   * - DR7
     - Minimum-length transmission gates at 0.6 V conduct two decades below threshold at ss_cold and 1.08 V, so the sampling time constant is near 100 ns against 11 ns.
     - serious
     - Summing nodes referred to vss with NMOS switches there, input gates with L = 1 um, sampling loop under 30 kOhm at ss_cold.
     - sobel row at every corner, whose step edges start at vref
   * - DR8
     - Sequencer leakage at ff_hot is about 13 nA a flip-flop and 1.5 nA a gate. A sequencer of 35 flip-flops and 150 gates leaks about 0.7 uA, which with the rest exceeds 1 uA.
     - serious
     - A fixed schedule decoded from one counter, 16 flip-flops or fewer, an sg13_hv header for seq if the bench reads above 0.8 uA.
     - powerdown row at ff_hot
   * - DR9
     - The kit marks sg13g2_lgcp_1 dont_use, and 40 flip-flops of clock energy come to 13 to 15 uA, above the 10 uA given to seq.
     - minor
     - Clock gate from a latch and an AND gate, seq budgeted at 15 uA.
     - active row at tt, flow rows
   * - SR1
     - The test weights (+2, -2, +2, +1, +1, +1, 0, 0, 0) sum to 5, so the output is at most (5/9)(0.4 V) = 222 mV. The testmode row needs 250 mV, which takes inputs 450 mV from vref, outside their range.
     - serious
     - Test weights (+2, -1, +2, +2, +1, +1, 0, 0, 0), net sum 7. 250 mV then needs 321 mV at the inputs.
     - testmode row, whose inputs stay within vref +- 0.4 V
   * - SR2
     - seq reads w0 to w8 and test from the pins throughout the kernel. A user who changes them after start, expecting them taken with start, gets a wrong result with valid high and err low (Sobel rows changed to columns after pixel 4 give -89 mV instead of 0).
     - moderate
     - The datasheet states that w0 to w8 and test must stay steady from start until valid rises, and every bench keeps to it.
     - datasheet, port table; every whole-circuit bench changes its pins only after valid
   * - SR3
     - A 1.2 uA vocm divider (1 MOhm) has a 248 kOhm source resistance and charges the two Cout output plates (1.8 pF) with a 0.45 us time constant, so vocm needs 1.8 us to settle within 10 mV, and 2.1 us at ss_cold.
     - serious
     - A divider of about 6 uA, and vocm settling with its real load in the bias bench.
     - vocm_settling row of the project's own configuration (vocm within 10 mV in 1 us with its 2 pF load), wakeup row

Review of the first cut
-----------------------

The first cut, simulated on the schematic at tt, ss_cold and ff_hot and once at the crossings, was reviewed against the specification and the architecture. The faults CR1 to CR5 came from reading its netlists and benches and working their cases by hand, and each was then confirmed by a run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR1
     - The inverter gate, not the summing node, was the virtual ground. The 14.3 fF of gate-drain overlap of the 16 um top devices coupled each output onto its gate past Cc, so the summing node sat at -0.033 vod at tt, each packet gained 0.947 and the reset of Cin's amplifier-side plate took back 0.36 % of the stored charge a packet. Full scale came to 372.8 mV against 400 mV at tt, with errors of 22.2 mV at ss_cold and 43.3 mV at ff_hot. With infinite gain the overlap alone still left 4.6 %.
     - critical
     - Each top device has a dummy of the same type with source and drain on the opposite output, which cancels its overlap at every corner and after extraction. The amp bench prints sum_ratio, (v(sump) - v(sumn)) / vod.
     - fullscale row at every corner; sum_ratio row of the project's own configuration; model_agreement at every corner, where the model carries the overlap, the neutralisation as built and the plate-reset leak; the planted fault dummies_on_own_output, which turns the model's model_transfer_error row from met to failing
   * - CR2
     - One shared gate per half gave neither headroom nor swing. At ss_cold the self-cascodes left 0.15 V for head and foot at 1.08 V and the common-mode loop had no unity crossing (gain 0.51). At ff_hot the top NMOS left saturation at the low output and the lowest gain was 27. At the crossings the common-mode loop had no unity crossing at sf, -20 C, 1.08 V, and the gain was 21.9 at ff, 85 C, 1.08 V.
     - critical
     - Split PMOS and NMOS gates, each with its own offset capacitor. The PMOS gate is autozeroed to the output and the NMOS gate to a replica level, the PMOS pairs sit on an rppd head and the foot runs in deep triode. vocm is vdd / 2. Reviewed before it was built (AR1 to AR7).
     - amp_gain and cmfb_phase_margin rows at every corner; fullscale row; amp bench at every crossing (``make crossings``)
   * - CR3
     - Once drawn, the gates gp and gn are the sensitive nodes: each fF from a gate to its own output costs 0.32 % of gain, a control edge couples about 3 mV per fF into a floating gate, and extracted devices lose 9 nm of overlap length.
     - moderate
     - The overlap dummies are devices of the same type, so extraction moves them with the top devices. The two halves of the amplifier are drawn by one procedure and mirrored, control lines and the autozero switch terminals stay off the gate straps (0.09 fF or less from any gate to az1, az1_b, az2 or hold), and a Metal2 stub of the opposite output beside each gate strap matches the extracted wiring coupling to the own output within 0.004 fF (design notes, layout).
     - core_sobel_error (core bench on the extracted core) at every corner; every row of the macro on the extracted core, sum_ratio on the extracted amp
   * - CR4
     - A header that cuts seq's rail also drops hold, az, clr and samp, lets the clock run drive's phase taps, leaves seq's outputs at mid-rail while the rail decays, and can let the en synchroniser power up set.
     - serious
     - seq sits behind an sg13_hv_pmos header on its own rail. Every seq output is isolated in drive on the always-on rail with its reset value, and seq's en (its synchroniser reset) is held low until a rail sense sees the rail up.
     - powerdown row at ff_hot; wakeup row, whose deck starts from the cut rail; railup_isolation row and its planted fault; logic_reset row
   * - CR5
     - One CI run simulated about 269 us of the whole circuit at 60 to 85 s of CPU a microsecond. A run of CI in a fresh clone took 62 minutes on 8 cores and 372 CPU-minutes, and one testmode run reached signoff's 30-minute limit. drive held 280 of the 433 MOS.
     - serious
     - drive of hand-drawn gates, one RC stage per clock edge, the sign of a packet on the amplifier side of the array, a wake-up count of 12 cycles, and trapezoidal integration at reltol = 5e-3, checked once against Gear at reltol = 1e-4 on the Sobel and offset outputs at tt.
     - CPU time of each bench and of the whole CI, recorded in the design notes

Review of the amplifier rework
------------------------------

The split-gate amplifier was planned and then reviewed by a reviewer with no part in the plan, who had the specification, the architecture and the plan. Single-device decks at the corners and crossings worked each case. The reviewer was not given the amplifier as a whole to simulate.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - AR1
     - Negative full scale at ff_hot with the sign on the amplifier side. The pixel gate's channel charge pulls the floating amplifier-side plate to -0.18 to -0.24 V for about 3 ns before bt or bx closes, so bs, bt and bx conduct and 0.5 to 1.8 fC a packet becomes differential, 5 to 18 mV at full scale.
     - serious
     - Settled with the drive rework (DV1): compensation devices on ia and ib keep the plate above -0.08 V.
     - fullscale row at ff_hot, whose second kernel is nine packets below vref
   * - AR2
     - The array adds 3.0 to 3.5 fC of common-mode charge to each summing node a packet, and the foot path never removes it, so the output common mode drifts 16 to 21 mV over nine packets at ff, 85 C, 1.08 V.
     - moderate
     - The compensation devices of DV1 also balance ia against ib. The datasheet states that the common mode is held by the charge on Cout and only trimmed by the CMFB.
     - amp bench with a common step of 70 mV on both plates at ff, 85 C, 1.08 V (recorded in the design notes); fullscale row at every corner
   * - AR3
     - CR2 asks for a loop gain of at least 100 at every corner. The plan gave about 77 at 200 mV of swing at ff, 85 C, 1.08 V.
     - moderate
     - Head resistor 1.1 kOhm, the foot in deep triode and a 3u bottom NMOS raise it to 90 at the low output (93 at ff_hot). The rest is the output conductance of the top NMOS at 85 C, and it is recorded as unmet in the design notes. The specification's row (40 V/V) holds.
     - amp bench at ff_hot and at the crossings; fullscale row at ff_hot
   * - AR4
     - The replica foot sat in mild triode, so ntail moved about 3 mV for each mV of its threshold error and sigma(ntail) was about 9 mV at ff, 85 C, against 19 mV of margin at the low output.
     - moderate
     - Foot and replica in deep triode with more overdrive, replica devices twice the area. 60 mismatch samples of the autozero operating point give sigma(ntail) = 2.1 mV at ff, 85 C, 1.08 V.
     - offset row, 30 mismatch samples at tt; mismatch run of the amp bench recorded in the datasheet
   * - AR5
     - drive keeps az1 and az2 high while hold is high, but the plan assumed them low, so its hold switches on the NMOS gates and summing nodes were redundant and its wake-up margin was 1.4 cycles, not 2.
     - minor
     - The four hold switches were removed, drive's sequence was kept, and the ready count of 12 was taken only after the wakeup bench passed with it.
     - wakeup row at every corner; logic row for the count
   * - AR6
     - At ss_cold and vocm = 0.54 V the array's vocm gate measured 32 kOhm and the CMFB sense gates 300 kOhm, which leaves 0.6 mV of the previous result on the Cout plates.
     - minor
     - The array's vocm gates three times wider and the sense gates 2 um wide.
     - fullscale row at ss_cold, whose second kernel follows the opposite full scale
   * - AR7
     - Without the preset, seq's pre register and drive's pre clamp drive nothing.
     - minor
     - pre removed from seq, drive and the port lists.
     - logic row

Review of the drive rework
--------------------------

The drive and seq power-down rework was reviewed in the same way, by a reviewer with no part in it. The cases were worked with decks of one array packet, one phase stage and the header at the corners and crossings. The ids carry the prefix DV so they do not clash with the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DV1
     - ff_hot, pixel at vref - 0.4 V. Opening the pixel gate drives the floating plate xa to -0.23 V, and the vref gate drives xb to -0.16 V in every packet. bs and the inactive crossed switch conduct for 3.3 ns, and the packet comes out 1.44 fC too large. Negative full scale reads 16.0 mV high and the negative Sobel edge 8.1 mV high.
     - serious
     - Half-width compensation devices on ia and ib, gated by rb_b and rb, with source and drain on the plate.
     - second kernels of the sobel and fullscale rows at ff_hot
   * - DV2
     - The eight open pixel gates on ia make each 400 mV packet move the output common mode by 4.6 to 6.2 mV, 25 to 34 mV over nine packets once the CMFB has removed what it can.
     - moderate
     - The compensation devices of DV1 bring the common-mode packet to +0.9 and -2.0 fC.
     - fullscale row at every corner
   * - DV3
     - The phase stage and its reader run from 2.63 ns (ss, bcs passives) to 4.14 ns (ff, wcs passives). The dead time falls below 3 ns at ss with bcs passives and at fs, -20 C, 1.08 V, and the windows below 45 ns at ff with wcs passives. No rppd length meets both limits at every crossing.
     - moderate
     - The dead time is held at every pairing. The window at ff with wcs passives is listed with its settling error.
     - drive_dead_time and drive_phase_window rows at every corner; drive bench at every crossing
   * - DV4
     - CR5 was not closed by drive alone. The single-kernel run was 115 to 133 s against 90 s, and the active bench with seq as cells rising from the cut rail at reltol = 1e-4 came to roughly 10 to 20 minutes of CPU.
     - serious
     - The shorter wake-up count and trapezoidal integration at reltol = 5e-3. En high from the start did not get the active bench through, so it runs the macro with seq co-simulated and then seq's cells alone from the same pins.
     - CPU time of each bench, recorded in the design notes
   * - DV5
     - CR4 had no working CI coverage. seq in d_cosim drives its outputs to vdd whatever its rail does, and the powerdown bench never raises en, so a missing isolation input passed every row.
     - moderate
     - A short rail-up deck at tt with seq as cells that prints the highest switch gate while the rail is cut or rising and after en falls, and a planted fault that removes one isolation input.
     - railup_isolation row and its [[fault]] entry
   * - DV6
     - A 45 um cap_cmim on vdds cannot sit over seq's cells, whose routing and power grid use Metal5 and TopMetal1.
     - minor
     - The decoupling capacitor is placed beside seq.
     - flow rows, which route seq as a block of its own; the capacitor and the macro's top level are not drawn, only the core is
   * - DV7
     - The drive and amplifier plans disagreed on az1 and az2 while hold is high, and drive relied on a preset that the amplifier plan removed.
     - minor
     - drive's sequence was kept (az1 = az2 = 1 while hold is high), and pre was dropped from seq and drive.
     - wakeup row at every corner
