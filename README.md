# Julvex

Julvex is a programmable charge-domain accumulator for the macropixel of a smart image sensor, built on IHP SG13G2 with 1.2 V sg13_lv devices, cap_cmim capacitors and rppd resistors. It forms a 3x3 integer-weighted sum of pixel voltages (weights -2 to +2, the Sobel kernel among them) and delivers it as a differential output of +-400 mV around vocm:

    outp - outn = (1/9) * sum_k w_k (vin_k - vref)

One fully differential, autozeroed, current-starved inverter amplifier integrates up to nine charge packets of a 100 fF input capacitor pair on 900 fF feedback capacitors. A weight of 2 is two packets from the same pixel, and a negative weight exchanges the input plates. A switched-capacitor input and a StrongARM latch compare the result with a threshold for the test mode. The macro powers down between frames.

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

RESULTS_TABLE

## Use

    make run      # one Sobel kernel at tt: ideal and simulated outputs
    make check    # what CI runs: build, the project's tests, signoff run, the pending list

`make` builds every netlist into build/: the xschem schematics (xschem/), the sequencer for Icarus under ngspice's d_cosim and, through Yosys, as a netlist of kit cells (flow/synth.tcl). `make symbols` remakes the xschem symbols from the schematics, and `make harness` remakes the shared bench stimulus from benches/make_harness.py. The CI script is .ci/run, which runs `make check`.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus d_cosim bridge, xschem, Icarus Verilog 13, Yosys with read_slang, Python 3 with numpy, scipy, matplotlib and pytest, and the IHP SG13G2 kit under $PDK_ROOT. Sign-off is the `signoff` command installed on the machine (`signoff help`), which runs the benches of signoff/julvex.toml at every corner and holds each figure to the specification's rows in signoff/julvex.limits.toml. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols: bias, amp, cmfb, array, comparator, drive |
| spice/ | core.spice (amp, cmfb, array), julvex.spice (the macro), seq_cosim.spice (seq through d_cosim) |
| rtl/ | seq.sv, the phase sequencer |
| benches/ | ngspice decks, one a bench, and the shared stimulus |
| flow/ | the Yosys script that maps seq to kit cells |
| signoff/ | the configuration, the copied limits and the pending list |
| tests/ | pytest tests of the measurement code, the logic testbenches, cases and planted faults |
| doc/ | datasheet, design review, design notes |
