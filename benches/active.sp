Julvex mean supply current over one kernel
.include benches/harness.inc
.include build/seq/seq.spice

* the 24 cycles of the kernel end 400 ns after valid rises
.param nk=1 ten=1n

* The cells of seq stop on 'timestep too small' while their rail rises alone behind the header,
* so en is high from the start and vdds rises with the supply ramp, at reltol = 1e-4.
.option reltol=1e-4

.control
set num_threads=1
save i(vdd) valid
tran 5n $&tstop uic
let idd = -i(vdd)
meas tran tvalid when v(valid)=0.5 rise=1
let tfrom = tvalid - 2.0u
let tto = tvalid + 0.4u
meas tran idd_mean avg idd from=$&tfrom to=$&tto
let idd_ua = idd_mean * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
