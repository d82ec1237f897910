Julvex supply current in power-down with the clock running
.include benches/harness.inc
.include build/seq/seq.spice

* en never rises; the current is averaged over five clock cycles after 2 us
.param nk=0 ten=1

* a mean current is integrated at a tighter tolerance than the configuration's
.option reltol=5e-3

.control
set num_threads=1
save i(vdd)
tran 5n 2.52u uic
let idd = -i(vdd)
meas tran idd_mean avg idd from=2.02u to=2.52u
let idd_ua = idd_mean * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
