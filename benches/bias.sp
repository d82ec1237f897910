bias start-up from power-down and from a supply ramp

* en rises at 1 us with the supply up
vsupplya vdda 0 {vdd}
venable enablea 0 pwl(0 0 1u 0 1.0002u {vdd})
xbiasa vdda 0 enablea vbpa vbna vocma bias

* amplifier head and switched loads
vmetera vdda heada 0
xheada 0 vbpa heada vdda sg13_lv_pmos w=10u l=2u
xloadpa vbpa 0 cap_cmim w=8.2u l=8.2u
xloadna vbna 0 cap_cmim w=11.5u l=11.5u
xloadma vocma 0 cap_cmim w=36.5u l=36.5u

* supply ramps from 0 to vdd in 1 us with en tied high
vsupplyb vddb 0 pwl(0 0 1u {vdd})
xbiasb vddb 0 vddb vbpb vbnb vocmb bias
vmeterb vddb headb 0
xheadb 0 vbpb headb vddb sg13_lv_pmos w=10u l=2u
xloadpb vbpb 0 cap_cmim w=8.2u l=8.2u
xloadnb vbnb 0 cap_cmim w=11.5u l=11.5u
xloadmb vocmb 0 cap_cmim w=36.5u l=36.5u

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmetera) i(vmeterb) v(vocma)
tran 1n 4u
linearize

* start time is the last sample more than 5% off the final head current,
* counted from en rising (a) or from vdd at 90% of its final value (b, 0.9 us)
let last = length(time) - 1
let ia = i(vmetera)
let ib = i(vmeterb)
let finala = ia[last]
let finalb = ib[last]
let outa = (abs(ia - finala) gt 0.05 * finala) or (ia lt 1u)
let outb = (abs(ib - finalb) gt 0.05 * finalb) or (ib lt 1u)
let starta = vecmax(time * outa) - 1u
let startb = vecmax(time * outb) - 0.9u
let start_us = 1e6 * max(starta, startb)
print start_us

* vocm within 10 mV after en rises
let finalm = v(vocma)[last]
let outm = abs(v(vocma) - finalm) gt 10m
let vocm_settle_us = 1e6 * (vecmax(time * outm) - 1u)
print vocm_settle_us
.endc
.end
