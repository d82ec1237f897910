# Results at the crossings

The specification's corners pair slow transistors with cold, low-supply and wcs passives, and fast transistors with hot, high-supply and bcs passives. The crossings below move one of these against the others. Each block's shortest bench was run once at every crossing by `make crossings` (`signoff run benches/crossings.toml`), on the schematic, with trapezoidal integration at reltol = 5e-3 (the drive bench sets reltol = 1e-3 itself). The run took 49 s of wall time and 5.8 CPU-minutes on this machine.

| crossing | process | vdd | temp | passives |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | -20 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | typical |
| sf_cold | sf | 1.08 V | -20 C | typical |
| fs_cold | fs | 1.08 V | -20 C | typical |
| sf_hot | sf | 1.32 V | 85 C | typical |
| fs_hot | fs | 1.32 V | 85 C | typical |
| ss_bcs | ss | 1.08 V | -20 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

| row | bench | limit | ss_cold_typ | ff_hot_low | sf_cold | fs_cold | sf_hot | fs_hot | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| amp_gain (V/V) | amp | at least 40 | 455.5 | 281.9 | 475.2 | 468.8 | 325.9 | 340.3 | 414.0 | 385.8 |
| amp_phase_margin (deg) | amp | at least 60 | 83.48 | 86.64 | 87.70 | 86.98 | 86.54 | 86.47 | 82.93 | 86.47 |
| cmfb_phase_margin (deg) | amp | at least 45 | 87.69 | 91.82 | 91.65 | 91.01 | 91.69 | 91.50 | 88.62 | 90.78 |
| sum_ratio | amp | within +-0.009 | -0.00288 | -0.00460 | -0.00260 | -0.00231 | -0.00408 | -0.00382 | -0.00344 | -0.00303 |
| bias_startup (us) | bias | at most 1 | 0.297 | 0.368 | 0.318 | 0.352 | 0.317 | 0.337 | 0.264 | 0.393 |
| vocm_settling (us) | bias | at most 1 | 0.397 | 0.405 | 0.397 | 0.397 | 0.425 | 0.425 | 0.323 | 0.513 |
| comparator_errors | comparator | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| drive_dead_time (ns) | drive | at least 3 | 3.617 | 3.833 | 3.578 | 3.142 | 3.727 | 3.304 | 3.008 | 4.072 |
| drive_phase_window (ns) | drive | at least 45 | 45.41 | 45.05 | 45.66 | 46.17 | 45.09 | 45.60 | 45.76 | 44.29 |

Every block works at every crossing. The one row missed is the phase window of drive at ff with wcs passives, 44.29 ns against 45 ns. The phase stage is an rppd into a cap_cmim, read by a gate that trips near vdd - |Vtp|, so its delay follows the passives while the reader follows the transistors. At ff with wcs passives both lengthen the stage, which shortens the windows, and at ss with bcs passives both shorten it, which shortens the dead time (3.008 ns there). The two limits cannot both be met at these two crossings with one rppd length (design notes, drive). The case runs in CI as signoff/drive_crossings.toml and stands in signoff/pending with its best figure. The fullscale bench, run once at ff with wcs passives outside CI (`signoff sim` with that corner added), gave 4.43 mV against 4.52 mV at ff_hot, so the shorter window costs no measurable settling.

The amplifier's differential loop gain in the half at the low output stays below the 100 that the review of the first cut asked for at 85 C: 90 at ff_hot_low and 93 at ff_hot, from the operating-point runs given in the amplifier section of the design notes, not from this run. The gain row holds with a wide margin, and the design notes give the cause.
