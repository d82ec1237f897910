Julvex drive and array switching: dead times, settling windows and bottom-plate lag

.param tclk=100n tq=1n tseq=150p vth_sw=0.3
.csparam supply={vdd} period={tclk} edge0={20.1n} swth={vth_sw}

* edge times to a few picoseconds, where the whole-circuit benches run at reltol = 1e-2
.option reltol=1e-3

* supply, clock and enable
vdd vdd 0 pwl(0 0 20n {vdd})
vss vss 0 0
vclk clk_s 0 pulse(0 {vdd} 20n 0.2n 0.2n 49.8n {tclk})
rclk clk_s clk 200
ven en_s 0 pwl(0 0 30n 0 30.2n {vdd})
ren en_s en 1k

* sequencer outputs, 1 ns after the clock edge that registers them
* Phases start in cycle 2. Pixel 0 gives two positive packets (cycles 4 and 5), pixel 1 two
* negative ones (6 and 7), pixel 2 one positive packet (8), and cycle 9 is idle.
.param r2={2 * tclk + 20.1n + tq} r3={r2 + tclk} r4={r3 + tclk} r6={r4 + 2 * tclk} r8={r6 + 2 * tclk} r9={r8 + tclk}
.param f4={r4 + tclk / 2} f6={r6 + tclk / 2} f8={r8 + tclk / 2} f9={r9 + tclk / 2}
vhold hold_s 0 pwl(0 0 {r2} 0 {r2 + tseq} {vdd})
vaz az_s 0 pwl(0 0 40n 0 {40n + tseq} {vdd} {r3} {vdd} {r3 + tseq} 0)
vclr clr_s 0 pwl(0 0 {r3} 0 {r3 + tseq} {vdd})
vsel0 sel0_s 0 pwl(0 0 {r4} 0 {r4 + tseq} {vdd} {r6} {vdd} {r6 + tseq} 0)
vsel1 sel1_s 0 pwl(0 0 {r6} 0 {r6 + tseq} {vdd} {r8} {vdd} {r8 + tseq} 0)
vsel2 sel2_s 0 pwl(0 0 {r8} 0 {r8 + tseq} {vdd} {r9} {vdd} {r9 + tseq} 0)
vtake take_s 0 pwl(0 0 {r4} 0 {r4 + tseq} {vdd} {r9} {vdd} {r9 + tseq} 0)
vxfer xfer_s 0 pwl(0 0 {f4} 0 {f4 + tseq} {vdd} {f9} {vdd} {f9 + tseq} 0)
vxp xp_s 0 pwl(0 0 40n 0 {40n + tseq} {vdd} {f4} {vdd} {f4 + tseq} 0 {f6} 0 {f6 + tseq} {vdd}
+ {f8} {vdd} {f8 + tseq} 0 {f9} 0 {f9 + tseq} {vdd})
vxn xn_s 0 pwl(0 0 40n 0 {40n + tseq} {vdd} {f6} {vdd} {f6 + tseq} 0 {f8} 0 {f8 + tseq} {vdd})
vsamp samp_s 0 pwl(0 0 40n 0 {40n + tseq} {vdd})
vstrobe strobe_s 0 pwl(0 0 40n 0 {40n + tseq} {vdd})
vlow low_s 0 0
rhold hold_s hold_b 1k
raz az_s az 1k
rclr clr_s clr_b 1k
rsel0 sel0_s sel0 1k
rsel1 sel1_s sel1 1k
rsel2 sel2_s sel2 1k
rsel3 low_s sel3 1k
rsel4 low_s sel4 1k
rsel5 low_s sel5 1k
rsel6 low_s sel6 1k
rsel7 low_s sel7 1k
rsel8 low_s sel8 1k
rtake take_s take 1k
rxfer xfer_s xfer 1k
rxp xp_s xp_b 1k
rxn xn_s xn_b 1k
rsamp samp_s samp 1k
rstrobe strobe_s strobe_b 1k

* drive with the sequencer's rail load
xdrive vdd vss vdds clk en arm hold_b az sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ take xfer xp_b xn_b samp strobe_b clr_b ready valid err
+ p1 p1_b p2 p2_b az1 az1_b az2 az2_b holdo sampo samp_b samd samd_b strb clro
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b
+ rb rb_b sh sh_b bt bx drive
cseq vdds vss 1.5p
cready ready vss 10f
cvalid valid vss 10f
cerr err vss 10f

* array on its pixel, reference and amplifier-side nets
vref vref_s 0 0.6
rref vref_s vref 100
vpos pos_s 0 1.0
vneg neg_s 0 0.2
rin0 pos_s vin0 20k
rin1 neg_s vin1 20k
rin2 pos_s vin2 20k
rin3 vref_s vin3 20k
rin4 vref_s vin4 20k
rin5 vref_s vin5 20k
rin6 vref_s vin6 20k
rin7 vref_s vin7 20k
rin8 vref_s vin8 20k
vcm cm_s 0 {0.45 * vdd}
rvocm cm_s vocm 1k
routp cm_s outp 2k
routn cm_s outn 2k
rsump sump vss 2k
rsumn sumn vss 2k
xarray vdd vss vref vin0 vin1 vin2 vin3 vin4 vin5 vin6 vin7 vin8 sump sumn outp outn vocm
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b
+ rb rb_b sh sh_b p1 bt bx az2 az2_b array

* amplifier, cmfb and comparator gates
cp1 p1 vss 6f
cp1b p1_b vss 6f
cp2 p2 vss 6f
cp2b p2_b vss 6f
caz1 az1 vss 6f
caz1b az1_b vss 6f
caz2 az2 vss 6f
chold holdo vss 8f
csamp sampo vss 6f
csampb samp_b vss 6f
csamd samd vss 17f
csamdb samd_b vss 17f
cstrb strb vss 7f
cclr clro vss 7f

.control
set num_threads=1
save p1 p1_b p2 p2_b bt bx sh sh_b rb rb_b pa0 pa0_b pa1 pa1_b pa2 pa2_b vdd#branch
tran 0.5n 1030n uic
rusage totcputime

let half = supply / 2
let top = 0.95 * supply
let bottom = 0.05 * supply
let bad = 0

* crossing times at every edge of cycles 4 to 9
* A signal is listed at an edge only where it toggles there. Each crossing must fall within
* 15 ns of its edge, or the edge counts as missing.
let rlastoff = vector(10)
let rfirston = vector(10)
let rlaston = vector(10)
let rfirstoff = vector(10)
let flastoff = vector(10)
let ffirston = vector(10)
let flaston = vector(10)
let ffirstoff = vector(10)
let lag = 1
let c = 4
repeat 6
  let packet = c lt 9
  let before = c gt 4
  set pixel = pa0
  set pixelb = pa0_b
  if c > 5
    set pixel = pa1
    set pixelb = pa1_b
  end
  if c > 7
    set pixel = pa2
    set pixelb = pa2_b
  end
  set sign = bt
  if c > 5
    set sign = bx
  end
  if c > 7
    set sign = bt
  end
  set last = bt
  if c > 6
    set last = bx
  end
  if c > 8
    set last = bt
  end

  * rising edge: phase 2 of the cycle before opens, phase 1 closes
  let edge = edge0 + c * period
  let from = edge - 2n
  let lastoff = 0
  let firstoff = 1
  let firston = 1
  let laston = 0
  set offfall = ( p2 )
  set offrise = ( p2_b )
  if before
    set offfall = ( p2 $last sh )
    set offrise = ( p2_b sh_b )
  end
  set onrise = ( p1 )
  set onfall = ( p1_b )
  if packet
    set onrise = ( p1 $pixel rb )
    set onfall = ( p1_b $pixelb rb_b )
  end
  foreach s $offfall
    let t = 0
    meas tran t when v($s)=$&half fall=1 td=$&from
    let bad = bad + (t lt from) + (t gt from + 17n)
    let lastoff = max(lastoff, t)
    let firstoff = min(firstoff, t)
  end
  foreach s $offrise
    let t = 0
    meas tran t when v($s)=$&half rise=1 td=$&from
    let bad = bad + (t lt from) + (t gt from + 17n)
    let lastoff = max(lastoff, t)
    let firstoff = min(firstoff, t)
  end
  foreach s $onrise
    let t = 0
    meas tran t when v($s)=$&half rise=1 td=$&from
    let bad = bad + (t lt from) + (t gt from + 17n)
    let firston = min(firston, t)
    let laston = max(laston, t)
  end
  foreach s $onfall
    let t = 0
    meas tran t when v($s)=$&half fall=1 td=$&from
    let bad = bad + (t lt from) + (t gt from + 17n)
    let firston = min(firston, t)
    let laston = max(laston, t)
  end
  let rlastoff[c] = lastoff
  let rfirstoff[c] = firstoff
  let rfirston[c] = firston
  let rlaston[c] = laston

  * bottom-plate lag of phase 2: amplifier side through the switch threshold, then the
  * first move of the plate short away from its rail
  if before
    let t = 0
    meas tran t when v($last)=$&swth fall=1 td=$&from
    let tside = t
    let bad = bad + (t lt from) + (t gt from + 17n)
    let t = 0
    meas tran t when v(sh)=$&top fall=1 td=$&from
    let tplate = t
    let t = 0
    meas tran t when v(sh_b)=$&bottom rise=1 td=$&from
    let tplate = min(tplate, t)
    let bad = bad + (tplate lt from) + (tplate gt from + 17n)
    let lag = min(lag, tplate - tside)
  end

  * falling edge: phase 1 opens, phase 2 closes
  let edge = edge + period / 2
  let from = edge - 2n
  let lastoff = 0
  let firstoff = 1
  let firston = 1
  let laston = 0
  set offfall = ( p1 )
  set offrise = ( p1_b )
  set onrise = ( p2 )
  set onfall = ( p2_b )
  if packet
    set offfall = ( p1 $pixel rb )
    set offrise = ( p1_b $pixelb rb_b )
    set onrise = ( p2 $sign sh )
    set onfall = ( p2_b sh_b )
  end
  foreach s $offfall
    let t = 0
    meas tran t when v($s)=$&half fall=1 td=$&from
    let bad = bad + (t lt from) + (t gt from + 17n)
    let lastoff = max(lastoff, t)
    let firstoff = min(firstoff, t)
  end
  foreach s $offrise
    let t = 0
    meas tran t when v($s)=$&half rise=1 td=$&from
    let bad = bad + (t lt from) + (t gt from + 17n)
    let lastoff = max(lastoff, t)
    let firstoff = min(firstoff, t)
  end
  foreach s $onrise
    let t = 0
    meas tran t when v($s)=$&half rise=1 td=$&from
    let bad = bad + (t lt from) + (t gt from + 17n)
    let firston = min(firston, t)
    let laston = max(laston, t)
  end
  foreach s $onfall
    let t = 0
    meas tran t when v($s)=$&half fall=1 td=$&from
    let bad = bad + (t lt from) + (t gt from + 17n)
    let firston = min(firston, t)
    let laston = max(laston, t)
  end
  let flastoff[c] = lastoff
  let ffirstoff[c] = firstoff
  let ffirston[c] = firston
  let flaston[c] = laston

  * bottom-plate lag of phase 1: bs through the switch threshold, then the first move of
  * a pixel or reference gate signal away from its rail
  if packet
    let t = 0
    meas tran t when v(p1)=$&swth fall=1 td=$&from
    let tside = t
    let bad = bad + (t lt from) + (t gt from + 17n)
    let t = 0
    meas tran t when v($pixel)=$&top fall=1 td=$&from
    let tplate = t
    let t = 0
    meas tran t when v($pixelb)=$&bottom rise=1 td=$&from
    let tplate = min(tplate, t)
    let t = 0
    meas tran t when v(rb)=$&top fall=1 td=$&from
    let tplate = min(tplate, t)
    let t = 0
    meas tran t when v(rb_b)=$&bottom rise=1 td=$&from
    let tplate = min(tplate, t)
    let bad = bad + (tplate lt from) + (tplate gt from + 17n)
    let lag = min(lag, tplate - tside)
  end
  let c = c + 1
end

* dead times at both edges, windows of both phases
let dead = 1
let window = 1
let c = 4
repeat 6
  let dead = min(dead, rfirston[c] - rlastoff[c])
  let dead = min(dead, ffirston[c] - flastoff[c])
  let window = min(window, ffirstoff[c] - rlaston[c])
  if c < 9
    let window = min(window, rfirstoff[c + 1] - flaston[c])
  end
  let c = c + 1
end

if bad > 0
  echo "$&bad switch edges were not found where the schedule puts them, so no figure is given"
else
  let dead_ns = dead * 1e9
  let window_ns = window * 1e9
  let lag_ns = lag * 1e9
  echo "dead_ns = $&dead_ns"
  echo "window_ns = $&window_ns"
  echo "lag_ns = $&lag_ns"
end

meas tran iavg avg vdd#branch from=420n to=1020n
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
