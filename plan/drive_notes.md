# Drive design notes

Each entry is a failure met while building the drive, the array with the sign on the amplifier side and the header of seq, with its cause and the fix taken. All figures come from schematic simulation with estimated wire loads.

## Rail of seq

**Timestep too small while vdds rises (cause not found).** The rail-up bench stopped at tt with 'timestep too small' on node clk at 136 ns, 3 ns after en rose, with the configuration's Gear integration and reltol = 1e-3. Trial decks with the same netlists (drive and seq as kit cells, plain ngspice) stopped the same way with a 1 Ohm clock source, with 100 fF on clk, with the clock edges moved, with gmin at 1e-9 and 1e-10, with rshunt, itl4, vntol and abstol changed, with maxord = 2, with KLU, and at reltol = 3e-4. Clocks from separate sources for drive and seq did not help either, and the node named was then the clock of drive in one deck and the clock of seq in the other. With vdds driven from a source through 20 Ohm, or through 200 Ohm without a capacitor, the stop moved to node vdds. The node named is therefore only where Newton gave up, and the stop follows the cells of seq while their rail moves. No circuit fault was found on clk. The rail-up deck sets reltol = 1e-4 itself, and its own .option line comes after the configuration's, so it overrides it. The tt run then completes in 267 s of CPU.

**The same stop in the active bench.** The active bench has seq as kit cells on the whole circuit. With en raised at 1 ns, so that vdds rises with the 50 ns supply ramp, it stopped at 52.6 ns on node vref at reltol = 1e-3. With en at 100 ns and reltol = 1e-4 it stopped at 130.5 ns, again on vref, while vdds rose behind the header. The deck now raises en at 1 ns and sets reltol = 1e-4. That run passed the supply ramp and the wake-up but stopped at 2.32 us, inside the kernel, once more on vref, after 631 s of CPU. The active bench has no figure yet (open). vref is fed through 100 Ohm and carries the switched input capacitors of the comparator, which is the situation that stopped the testmode bench on vth before vth got its input capacitor.

**Schematic notes out of step with the sizes.** The note beside the header gate gave its pull-down as 0.15u/2u against the 0.15u/6u drawn, and the note of p1x counted eleven plate NANDs against ten. Both notes are now written by the generator next to the table that sets the sizes.

## Testbenches

**A small figure was taken for a missing unit prefix.** signoff refused the Sobel error of 1.02 mV at tt against its 40 mV limit as a figure that seems to lack its prefix. The figure is right in mV, and the sobel bench lists error_mv in as_printed.
