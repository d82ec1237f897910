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

The core (amp, cmfb and array) is drawn in Magic by layout/core.tcl and every whole-circuit bench simulates its extraction. The datasheet is in [doc/datasheet.md](doc/datasheet.md), the review of the plan in [doc/design_review.rst](doc/design_review.rst) and the design notes in [doc/notes.md](doc/notes.md).

## Results

All figures below come from `signoff run` on every configuration in signoff/, in the run of .ci/run in a fresh clone of commit aed16eb with an empty HOME. The core (amp, cmfb and array) is simulated from its layout: Magic's extraction with capacitance only, with the fingers of each device merged into one instance (design notes, layout). The amp and model benches simulate the extracted amp and cmfb, and the drive bench the extracted array, each written alone by the same script and merged the same way. bias, drive and comparator are not drawn and are simulated from their schematics, which is why the sign-off tool prints the rows of the macro as met on the schematic. Each figure is the worst value of its bench at that corner. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). A design target is the project's own, tighter aim, and is not a row. The column "from" says whether a figure comes from transistors with the core extracted, from a block alone, from the model, or from the logic.

| row | bench | limit | design target | tt | ss_cold | ff_hot | from |
|---|---|---|---|---|---|---|---|
| Sobel error of the drawn core alone (core configuration) | core | 40 mV | | 3.16 mV | 3.02 mV | 3.92 mV | extracted core |
| Sobel error, 400 mV step edges of both signs | sobel | 40 mV | | 3.12 mV | 3.24 mV | 3.70 mV | core extracted |
| error over a set of six kernels | kernels | 40 mV | | 6.47 mV | | | core extracted |
| error at plus and minus full scale | fullscale | 40 mV | 10 mV | 6.48 mV | 6.88 mV | 7.90 mV | core extracted |
| output offset, abs(mean) + 3 sigma of 30 mismatch samples | offset | 15 mV | | 0.92 mV | | | core extracted |
| wake-up to the output common mode within 10 mV | wakeup | 2 us | | 1.04 us | 1.09 us | 1.04 us | core extracted |
| power-down current, clock running | powerdown | 1 uA | 0.5 uA | | | 0.184 uA | core extracted |
| active current over a Sobel kernel | active | 60 uA | | 37.3 uA | | | core extracted |
| wrong test-mode bits, six cases | testmode | 0 | | 0 | 0 | 0 | core extracted |
| lowest amplifier gain over +-200 mV of swing | amp | 40 V/V | 70 V/V | 387 | 427 | 319 | amp and cmfb extracted |
| differential phase margin | amp | 60 deg | | 87.1 deg | 84.4 deg | 86.8 deg | amp and cmfb extracted |
| common-mode phase margin | amp | 45 deg | | 90.8 deg | 86.2 deg | 91.6 deg | amp and cmfb extracted |
| summing-node ratio (own row) | amp | +-0.009 | | -0.0032 | -0.0028 | -0.0043 | amp and cmfb extracted |
| bias start-up | bias | 1 us | | 0.33 us | 0.33 us | 0.32 us | schematic |
| vocm settling with 2 pF (own row) | bias | 1 us | | 0.41 us | 0.48 us | 0.35 us | schematic |
| phase dead time (own row) | drive | 3 ns | | 3.35 ns | 3.97 ns | 3.13 ns | array extracted |
| phase window (own row) | drive | 45 ns | | 45.71 ns | 45.02 ns | 45.88 ns | array extracted |
| switch gates while seq's rail is cut or rising (own row) | railup | 50 mV | | 2.0 mV | | | schematic |
| model against transistors on the Sobel output | model | 8 mV | | 1.40 mV | 1.35 mV | 1.82 mV | model, extracted core |
| output noise, an estimate from .noise and kT/C (stretch) | model | 0.5 mV | | 0.391 mV | 0.379 mV | 0.442 mV | model |
| largest error of the model over the input range and the weight codes (own row) | model | 40 mV | | 4.24 mV | 4.00 mV | 5.12 mV | model |
| sequencer testbench mismatches | logic | 0 | | 0 | | | RTL |
| unknown outputs after reset | logic | 0 | | 0 | | | RTL |
| routing, antenna, slew, capacitance and fanout violations of routed seq | flow | 0 | | 0 | | | routed seq |
| worst setup slack of routed seq, slow and fast corners, 5 % derate | flow | 0 ns | | 27.43 ns | | | routed seq |
| worst hold slack of routed seq, slow and fast corners, 5 % derate | flow | 0 ns | | 0.131 ns | | | routed seq |

The Sobel outputs at tt are +174.66 and -175.65 mV against +-177.78 mV, and the full-scale outputs +393.52 and -394.45 mV against +-400 mV. The offset has a mean of -0.18 mV and a sigma of 0.25 mV. The active current is 31.0 uA for the analog blocks and drive, with seq co-simulated, plus 6.3 uA for seq's cells run alone from the same pins. The model's Sobel output at tt is +176.00 and -176.32 mV against +174.60 and -175.78 mV on the core alone, with its parameters from the block bench at the same corner, and its noise estimate is made of kT/C terms of every sampling event and the amplifier's .noise density (datasheet, error and noise model). The flow rows are held at the slow corner (1.08 V, 125 C) and the fast one (1.32 V, -40 C) of the kit's cells, each timed alone on the routed block with its extracted parasitics. Routed seq measures 132.8 x 132.8 um (17,641 um2) with a core of 97.4 x 94.5 um and 388 cells.

Five planted faults each fail their row or check: a start-up device drawn onto vbn, a weight check against 10 instead of 9, the isolation of samp removed from drive, the overlap dummies of the amplifier wired to their own outputs (which raises the model's largest error over the input range to 54 to 64 mV), and one Cout unit of the layout wired to the other summing node (caught by LVS).

The drawn core measures 183.1 x 90.5 um (16,571 um2) and carries 842 fF of extracted wiring capacitance. Its picture and the extracted couplings of the amplifier's gates are in the datasheet.

That run of .ci/run took 23.7 minutes of wall time on this machine's 8 cores and 100.1 CPU-minutes (98.8 user and 1.3 sys), within the 120 CPU-minutes that keep CI under an hour on two cores. The whole-circuit benches run at reltol = 1e-2 and the mean currents at 5e-3 (design notes, whole circuit). One Sobel kernel with wake-up (`make run`) takes 47 s of CPU here, within the 90 s allowed, and the CPU time of the benches is in the design notes.

The block benches also ran at the crossings of supply, temperature and process on the schematic (`make crossings`, outside CI, doc/crossings.md). Every block works there. The phase window of drive at ff with wcs passives, 44.28 ns against 45 ns with the extracted array, is the one row missed. It runs in CI as signoff/drive_crossings.toml and stands in signoff/pending with its best figure and three recorded sizings, because the dead time at ss with bcs passives takes the other side of the same trade.

## Use

    make run        # one Sobel kernel at tt: ideal and simulated outputs
    make check      # what CI runs: build, the project's tests, signoff run on every configuration, the pending list
    make crossings  # the block benches at the crossings of supply, temperature and process (outside CI)
    make layout     # the drawn core, build/layout/core.gds, and its blocks alone
    make flow       # seq through OpenROAD to a routed block in build/flow, timed at slow and fast
    make records    # the model's transfer over the input range and every weight code at each corner (outside CI)
    make plots      # the datasheet's curves, from the last sign-off run in build/signoff

`make` builds every netlist into build/: the xschem schematics (xschem/), the sequencer for Icarus under ngspice's d_cosim and, through Yosys, as a netlist of kit cells (flow/synth.tcl). `make schematics` regenerates the drive and array schematics from their device tables in xschem/gen, `make symbols` remakes the xschem symbols from the schematics, `make harness` remakes the shared bench stimulus from benches/make_harness.py, and `make phases` the switch phases of the core bench from benches/make_core_phases.py. `make layout` runs layout/core.tcl in Magic with the kit's set-up, once for the core and once for each of amp, cmfb and array alone, and adds the EXTBlock marker that Magic leaves out of the rppd (layout/extblock.py). `make flow` runs benches/flow.sh, which takes seq through the stock OpenROAD-flow-scripts from synthesis to a routed block (flow/run.sh with flow/config.mk and flow/constraint.sdc), then times the routed block in one OpenROAD session for each of the slow and fast corners (flow/report.tcl). `make records` runs the model bench at every corner and writes the model records (doc/records.md) with the commit they came from, and `make plots` draws the datasheet's curves from the folders of the last `make check` (model/plots.py). The CI script is .ci/run, which runs `make check`.

## Tools

The project needs ngspice 45 with XSPICE and the Icarus d_cosim bridge, xschem, Icarus Verilog 13, Yosys with read_slang, Magic 8.3 with the kit's set-up, Netgen and KLayout (which the sign-off uses for LVS and DRC), OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow) and GNU time, Python 3 with numpy, scipy, matplotlib, pytest and the klayout module, and the IHP SG13G2 kit under $PDK_ROOT. Sign-off is the `signoff` command installed on the machine (`signoff help`). It runs the benches of signoff/julvex.toml at every corner, among them the model bench and the flow of seq, and holds each figure to the specification's rows in signoff/julvex.limits.toml, and for signoff/core.toml it also runs the kit's DRC, Magic's extraction with Netgen's LVS, and the core bench on the extracted core. Its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

## Layout of the repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols: bias, amp, cmfb, array, comparator, drive; xschem/gen holds the generators of drive and array |
| spice/ | core.spice (amp, cmfb, array), julvex.spice (the macro), seq_cosim.spice (seq through d_cosim) |
| layout/ | core.tcl, the Magic script of the core, with one file a block (amp.tcl, cmfb.tcl, array.tcl, common.tcl); the EXTBlock step, the coupling report and the plot script |
| rtl/ | seq.sv, the phase sequencer |
| benches/ | ngspice decks, one a bench, and the shared stimulus |
| model/ | the error-and-noise model (julvex.py), its parameters from the netlists and the block bench, the model bench, the records and the datasheet's plots |
| flow/ | the Yosys script that maps seq to kit cells for the transistor-level benches, and the OpenROAD flow of seq with its constraints and timing report |
| signoff/ | the configurations (julvex; core, the drawn core of kind analog; drive_crossings for the drive bench at one crossing), the copied limits (julvex and core) and the pending list |
| tests/ | pytest tests of the measurement code, the model and the layout tools, the logic testbenches, cases and planted faults |
| doc/ | datasheet with its plots, design review, design notes, results at the crossings, model records |
