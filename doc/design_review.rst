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
