Julvex mean supply current over one kernel, analog blocks
.include benches/harness.inc
.include spice/seq_cosim.spice

.include benches/active_kernel.inc

* seq is co-simulated here and draws nothing; its cells run alone afterwards
* (benches/seq_current.py), because behind drive's header they stop this transient

* A mean current needs a tighter tolerance than the outputs: seq's cells read 6% high at 1e-2.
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
let analog_ua = idd_mean * 1e6
echo "analog_ua = $&analog_ua"
.endc
.end
