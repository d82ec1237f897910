# Julvex

Julvex is a programmable charge-domain accumulator for the macropixel of a smart image sensor, built on IHP SG13G2 with 1.2 V sg13_lv devices, cap_cmim capacitors and rppd resistors. It forms a 3x3 integer-weighted sum of pixel voltages (weights -2 to +2, the Sobel kernel among them) and delivers it as a differential output of +-400 mV around vocm:

    outp - outn = (1/9) * sum_k w_k (vin_k - vref)

One fully differential, autozeroed, current-starved inverter amplifier with split PMOS and NMOS gates integrates up to nine charge packets of a 100 fF input capacitor pair on 900 fF feedback capacitors. A weight of 2 is two packets from the same pixel, and a negative weight crosses the amplifier-side plates onto the opposite summing nodes. A switched-capacitor input and a StrongARM latch compare the result with a threshold for the test mode. The macro powers down between frames.

```
                 vref  vin0..vin8                      vth, vref
                   |      |                                 |
en --+--------> [bias] --vbp, vbn, vocm--+                  |
     |                                   v                  v
clk, start,  [seq] --selects--> [drive] --gates--> [array]==>[amp+cmfb]==> outp, outn
test, w0..w8   |   (SystemVerilog)  (phases,        Cin, Cout,    |
     |         |                     drivers)       switches      +--> [comparator] --> pass
     +---------+--> ready, valid, err
```

The core (amp, cmfb and array) is the unit to be drawn and extracted. The datasheet is in [doc/datasheet.md](doc/datasheet.md), the review of the plan in [doc/design_review.rst](doc/design_review.rst) and the design notes in [doc/notes.md](doc/notes.md).

## Results

All figures below come from one `signoff run signoff/julvex.toml`, run by .ci/run in a fresh clone of commit 20a277a with an empty HOME, and all are schematic simulations (no layout is drawn yet). Each is the worst value of its bench at that corner. Rows marked open stand in signoff/pending with their reason.

| row | bench | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|---|
| Sobel error, 400 mV step edges | sobel | 40 mV | 10.3 mV | 8.7 mV | 13.0 mV | met |
| error over a set of kernels | kernels | 40 mV | 27.2 mV | | | met |
| error at plus and minus full scale | fullscale | 40 mV | 27.2 mV | 22.2 mV | 43.3 mV | open at ff_hot |
| output offset, abs(mean) + 3 sigma, 30 samples | offset | 15 mV | 3.0 mV | | | met |
| wake-up to the output common mode within 10 mV | wakeup | 2 us | 1.59 us | 1.18 us | 1.49 us | met |
| power-down current | powerdown | 1 uA | | | 1.50 uA | open |
| active current over a kernel | active | 60 uA | 29.4 uA | | | met |
| wrong test-mode bits, 6 cases | testmode | 0 | no result (timestep too small at 12.9 us) | 0, read from the log | 0, read from the log | open |
| lowest amplifier gain over +-200 mV | amp | 40 V/V | 123 | 197 | 27.4 | open at ff_hot |
| differential phase margin | amp | 60 deg | 88.2 deg | 88.9 deg | 88.6 deg | met |
| common-mode phase margin | amp | 45 deg | 107.6 deg | no crossing | 93.8 deg | open at ss_cold |
| bias start-up | bias | 1 us | 0.33 us | 0.33 us | 0.32 us | met |
| vocm settling with 2 pF (own row) | bias | 1 us | 0.40 us | 0.46 us | 0.33 us | met |
| sequencer testbench mismatches | logic | 0 | 0 | | | met |
| unknown outputs after reset | logic | 0 | 0 | | | met |
| model against transistors | model | 8 mV | | | | open, no model yet |
| routed seq, slack | flow | 0 | | | | open, no flow yet |

The offset is 2.31 mV of mean with a sigma of 0.22 mV. The Sobel outputs at tt are +167.4 and -167.7 mV against +-177.8 mV, and the full-scale outputs at tt +372.8 and -373.4 mV against +-400 mV. In that run the testmode bench counted its bits with a comparison that was wrong (it gave 6 at ss_cold and ff_hot). The pass bits that it printed were read from both logs and are right in all six cases at each corner, and the count has since been replaced by a tested one, so the next run will give the count itself. The planted faults (a start-up device drawn onto vbn, a weight check against 10 instead of 9) both fail their rows.

## Use

    make run        # one Sobel kernel at tt: ideal and simulated outputs
    make check      # what CI runs: build, the project's tests, signoff run on every configuration, the pending list
    make crossings  # the block benches at the crossings of supply, temperature and process (outside CI)

`make` builds every netlist into build/: the xschem schematics (xschem/), the sequencer for Icarus under ngspice's d_cosim and, through Yosys, as a netlist of kit cells (flow/synth.tcl). `make schematics` regenerates the drive and array schematics from their device tables in xschem/gen, `make symbols` remakes the xschem symbols from the schematics, and `make harness` remakes the shared bench stimulus from benches/make_harness.py. The CI script is .ci/run, which runs `make check`.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus d_cosim bridge, xschem, Icarus Verilog 13, Yosys with read_slang, Python 3 with numpy, scipy, matplotlib and pytest, and the IHP SG13G2 kit under $PDK_ROOT. Sign-off is the `signoff` command installed on the machine (`signoff help`), which runs the benches of signoff/julvex.toml at every corner and holds each figure to the specification's rows in signoff/julvex.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols: bias, amp, cmfb, array, comparator, drive; xschem/gen holds the generators of drive and array |
| spice/ | core.spice (amp, cmfb, array), julvex.spice (the macro), seq_cosim.spice (seq through d_cosim) |
| rtl/ | seq.sv, the phase sequencer |
| benches/ | ngspice decks, one a bench, and the shared stimulus |
| flow/ | the Yosys script that maps seq to kit cells |
| signoff/ | the configuration, the copied limits (julvex and core) and the pending list |
| tests/ | pytest tests of the measurement code, the logic testbenches, cases and planted faults |
| doc/ | datasheet, design review, design notes, results at the crossings |
