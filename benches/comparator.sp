comparator decisions at thresholds of -200, 0 and +200 mV

.param vrefv=0.6 vocmv={0.5*vdd} rise=150p
.param t1=-0.2 d1=-0.15 t2=-0.2 d2=-0.25 t3=0 d3=0.05 t4=0 d4=-0.05 t5=0.2 d5=0.25 t6=0.2 d6=0.15

vsupply vdd 0 {vdd}
vocm vocm 0 {vocmv}
vrefsrc vrefs 0 {vrefv}
rref vrefs vref 1k
cref vref 0 1p

* six cases of 1 us; threshold and pair change 0.2 us into each case while samp is high
vthsrc vths 0 pwl(0 {vrefv+t1} 1.2u {vrefv+t1} 1.21u {vrefv+t2} 2.2u {vrefv+t2} 2.21u {vrefv+t3}
+ 3.2u {vrefv+t3} 3.21u {vrefv+t4} 4.2u {vrefv+t4} 4.21u {vrefv+t5} 5.2u {vrefv+t5} 5.21u {vrefv+t6})
rth vths vth 1k
cth vth 0 1p
vdiffsrc diff 0 pwl(0 {d1} 1.2u {d1} 1.25u {d2} 2.2u {d2} 2.25u {d3}
+ 3.2u {d3} 3.25u {d4} 4.2u {d4} 4.25u {d5} 5.2u {d5} 5.25u {d6})

* amplifier outputs
eoutp outps 0 vol='vocmv + v(diff)/2'
eoutn outns 0 vol='vocmv - v(diff)/2'
routp outps outp 5k
routn outns outn 5k
coutp outp 0 1p
coutn outn 0 1p

* phases as in cycles 0, 20 and 21 of a kernel
vclr clr 0 pulse(0 {vdd} 3n {rise} {rise} 95n 1u)
vsamp samp 0 pulse({vdd} 0 600n {rise} {rise} 397n 1u)
vsampb samp_b 0 pulse(0 {vdd} 600n {rise} {rise} 397n 1u)
vsamd samd 0 pulse({vdd} 0 602n {rise} {rise} 397n 1u)
vsamdb samd_b 0 pulse(0 {vdd} 602n {rise} {rise} 397n 1u)
vstrb strb 0 pulse(0 {vdd} 703n {rise} {rise} 45n 1u)

xdut vdd 0 outp outn vth vref vocm samp samp_b samd samd_b strb clr pass comparator
cpass pass 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(pass) v(vdd) i(vsupply)
tran 1n 6u
linearize

* pass read 0.9 us into each case; expected 1 0 1 0 1 0
let p = v(pass)
let half = 0.5 * v(vdd)[0]
let errors = (p[900] lt half) + (p[1900] gt half) + (p[2900] lt half) + (p[3900] gt half) + (p[4900] lt half) + (p[5900] gt half)
print errors

* one strobe per 1 us, so this bounds the kernel rate of one per 2.4 us
let idd_ua = -1e6 * mean(i(vsupply))
print idd_ua
.endc
.end
