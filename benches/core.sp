Julvex core alone, Sobel output for 400 mV step edges of both signs
.include benches/core_phases.inc

* supply and references
vdd vdd 0 pwl(0 0 50n {vdd})
vss vss 0 0
vref vref_s 0 0.6
rref vref_s vref 100

* vocm through the Thevenin resistance of the bias cell's divider (two 100 kohm rppd)
vcm cm_s 0 {vdd / 2}
rcm cm_s vocm 50k

* vbp from a diode-connected copy of the bias cell's pmos, fed with its typical current
xmbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u
ibp vbp 0 1u
xcbp vbp vss cap_cmim w=8.2u l=8.2u

* pixels through the source follower's 20 kohm; the bottom row steps up in the first kernel, down in the second
.param step=0.4
vlow low_s 0 0.6
vedge edge_s 0 pwl(0 {0.6 + step} {tstep} {0.6 + step} {tstep + 5n} {0.6 - step})
rs0 low_s vin0 20k
rs1 low_s vin1 20k
rs2 low_s vin2 20k
rs3 low_s vin3 20k
rs4 low_s vin4 20k
rs5 low_s vin5 20k
rs6 edge_s vin6 20k
rs7 edge_s vin7 20k
rs8 edge_s vin8 20k

* device
xcore vdd vss vref vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 outp outn vocm vbp
+ p1 p1_b p2 p2_b hold az1 az1_b az2 az2_b
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8
+ pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b
+ rb rb_b sh sh_b bt bx core

* loads: the comparator's input gates, open, and 50 fF
xmcp outp vss ap vss sg13_lv_nmos w=1u l=0.5u
xmcpp ap vdd outp vdd sg13_lv_pmos w=2u l=0.5u
xmcn outn vss an vss sg13_lv_nmos w=1u l=0.5u
xmcnp an vdd outn vdd sg13_lv_pmos w=2u l=0.5u
xcap ap vss cap_cmim w=5.2u l=5.2u
xcan an vss cap_cmim w=5.2u l=5.2u
xloadp outp vss cap_cmim w=5.72u l=5.72u
xloadn outn vss cap_cmim w=5.72u l=5.72u

.control
set num_threads=1
save outp outn p2 az1
tran 5n $&tstop uic

* waveforms for the datasheet's plot of a kernel
wrdata core_waves.txt v(outp) v(outn) v(p2) v(az1)
let vd = v(outp) - v(outn)
let ideal = 4 * 0.4 / 9
let worst = 0
let missing = 0
let k = 0
while k < kernels
  let tread = tread0 + k * tkernel
  let out = 1e9
  meas tran out find vd at=$&tread
  if out > 1e8
    let missing = missing + 1
  else
    let out_mv = out * 1000
    let ideal_mv = ideal * 1000 * (1 - 2 * k)
    echo "out_mv = $&out_mv"
    echo "ideal_mv = $&ideal_mv"
    let miss = abs(out_mv - ideal_mv)
    if miss > worst
      let worst = miss
    end
  end
  let k = k + 1
end
if missing > 0
  echo "no output measured for $&missing of the kernels, so no error is given"
else
  echo "error_mv = $&worst"
end
.endc
.end
