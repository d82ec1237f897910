Julvex wake-up from power-down to a settled output common mode
.include benches/harness.inc
.include spice/seq_cosim.spice

* en rises between clock edges; no kernel is started
.param nk=0 ten=133n

.control
set num_threads=1
save outp outn
tran 5n 3.5u uic
let cm = (v(outp) + v(outn)) / 2
meas tran settled avg cm from=3.2u to=3.5u
let outside = abs(cm - settled) gt 0.01
let tlast = vecmax(outside * time)
let time_us = (tlast - enable) * 1e6
echo "time_us = $&time_us"
.endc
.end
