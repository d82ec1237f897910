* seq's cells alone on an ideal supply, from the pins of the active bench
.include $ROOT/benches/pins.inc
.include $ROOT/build/seq/seq_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.include $ROOT/benches/active_kernel.inc

xcells vdd vss clk en start test
+ w0_2 w0_1 w0_0 w1_2 w1_1 w1_0 w2_2 w2_1 w2_0 w3_2 w3_1 w3_0 w4_2 w4_1 w4_0 w5_2 w5_1 w5_0 w6_2 w6_1 w6_0 w7_2 w7_1 w7_0 w8_2 w8_1 w8_0
+ ready valid err hold_b az sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ take xfer xp_b xn_b samp strobe_b clr_b seq_cells

* drive's input gates
cready ready vss 5f
cvalid valid vss 5f
cerr err vss 5f
chold hold_b vss 5f
caz az vss 5f
csel8 sel8 vss 5f
csel7 sel7 vss 5f
csel6 sel6 vss 5f
csel5 sel5 vss 5f
csel4 sel4 vss 5f
csel3 sel3 vss 5f
csel2 sel2 vss 5f
csel1 sel1 vss 5f
csel0 sel0 vss 5f
ctake take vss 5f
cxfer xfer vss 5f
cxp xp_b vss 5f
cxn xn_b vss 5f
csamp samp vss 5f
cstrobe strobe_b vss 5f
cclr clr_b vss 5f

* the corner's own options come first; a mean current needs this tolerance
.option reltol=5e-3

.control
set num_threads=1
save i(vdd) valid
tran 5n $&tstop uic
let idd = -i(vdd)
meas tran tvalid when v(valid)=0.5 rise=1
let tfrom = tvalid - 2.0u
let tto = tvalid + 0.4u
meas tran idd_mean avg idd from=$&tfrom to=$&tto
let seq_ua = idd_mean * 1e6
echo "seq_ua = $&seq_ua"
.endc
.end
