Julvex sequencer rail: switch gates while the rail is cut or rising, and the wake-up count

* en rises between clock edges from the cut rail, the wake-up count releases hold, and en falls
* again in phase 1, while bs and the cmfb switches are closed
.param tclk=100n ton=133n toff=1.145u tend=1.2u
.csparam supply={vdd} period={tclk} enable={ton} disable={toff} finish={tend}
.include build/seq/seq.spice

* The cells of seq rising from the cut rail stop on 'timestep too small' at reltol = 1e-3, with
* the real header and decoupling capacitor, whatever the ramp time. 1e-4 gets through.
.option reltol=1e-4

vdd vdd 0 pwl(0 0 50n {vdd})
vss vss 0 0
vclk clk_s 0 pulse(0 {vdd} 20n 0.2n 0.2n 49.8n {tclk})
rclk clk_s clk 200
ven en_s 0 pwl(0 0 {ton} 0 {ton + 0.2n} {vdd} {toff} {vdd} {toff + 0.2n} 0)
ren en_s en 1k

* pins of seq: no kernel is started
vlow low 0 0
xseq vdds vss clk arm low low
+ low low low low low low low low low low low low low low low low low low low low low low low low low low low
+ ready valid err hold_b az sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 take xfer xp_b xn_b samp strobe_b clr_b seq

xdrive vdd vss vdds clk en arm hold_b az sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8
+ take xfer xp_b xn_b samp strobe_b clr_b ready valid err
+ p1 p1_b p2 p2_b az1 az1_b az2 az2_b holdo sampo samp_b samd samd_b strb clro
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b
+ rb rb_b sh sh_b bt bx drive

* gate loads of the array, amplifier, cmfb and comparator
cp1 p1 vss 12f
cp1b p1_b vss 6f
cp2 p2 vss 6f
cp2b p2_b vss 6f
cbt bt vss 4f
cbx bx vss 4f
caz1 az1 vss 6f
caz1b az1_b vss 6f
caz2 az2 vss 90f
caz2b az2_b vss 75f
chold holdo vss 8f
csamp sampo vss 6f
csampb samp_b vss 6f
csamd samd vss 17f
csamdb samd_b vss 17f
cstrb strb vss 7f
cclr clro vss 7f
crb rb vss 170f
crbb rb_b vss 170f
csh sh vss 60f
cshb sh_b vss 115f
cpa0 pa0 vss 60f
cpa1 pa1 vss 60f
cpa2 pa2 vss 60f
cpa3 pa3 vss 60f
cpa4 pa4 vss 60f
cpa5 pa5 vss 60f
cpa6 pa6 vss 60f
cpa7 pa7 vss 60f
cpa8 pa8 vss 60f
cpa0b pa0_b vss 115f
cpa1b pa1_b vss 115f
cpa2b pa2_b vss 115f
cpa3b pa3_b vss 115f
cpa4b pa4_b vss 115f
cpa5b pa5_b vss 115f
cpa6b pa6_b vss 115f
cpa7b pa7_b vss 115f
cpa8b pa8_b vss 115f
cready ready vss 10f
cvalid valid vss 10f
cerr err vss 10f

.control
set num_threads=1
save vdds arm holdo az1 az2 sampo samd clro strb p1 p1_b p2 p2_b bt bx sh sh_b rb rb_b
+ pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8 pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b
tran 0.5n $&finish uic
rusage all

let half = supply / 2
let tarm = 0
meas tran tarm when v(arm)=$&half rise=1 td=$&enable
let thold = 0
meas tran thold when v(holdo)=$&half fall=1 td=$&enable
let bad = (tarm lt enable) + (thold lt tarm)

* worst excursion of a switch gate towards its wrong state
* While the rail is cut or rising, and from 5 ns after en falls, every array, cmfb and strobe
* switch must be open and hold, autozero, sample and clear closed. The supply ramp itself is
* left out, because no gate holds its level before it has a supply.
let from1 = 60n
let to1 = tarm
let from2 = disable + 5n
let to2 = finish
let worst = 0
let window = 0
repeat 2
  let from = from1
  let to = to1
  if window > 0
    let from = from2
    let to = to2
  end
  foreach s p1 p2 bt bx sh rb strb pa0 pa1 pa2 pa3 pa4 pa5 pa6 pa7 pa8
    meas tran high max v($s) from=$&from to=$&to
    let worst = max(worst, high)
  end
  foreach s p1_b p2_b sh_b rb_b pa0_b pa1_b pa2_b pa3_b pa4_b pa5_b pa6_b pa7_b pa8_b holdo az1 az2 sampo samd clro
    meas tran low min v($s) from=$&from to=$&to
    let worst = max(worst, supply - low)
  end
  let window = window + 1
end

if bad > 0
  echo "arm or hold did not move after en rose, so no figure is given"
else
  let switch_mv = worst * 1000
  let hold_cycles = (thold - tarm) / period
  let arm_ns = (tarm - enable) * 1e9
  meas tran rail find v(vdds) at=$&tarm
  echo "switch_mv = $&switch_mv"
  echo "hold_cycles = $&hold_cycles"
  echo "arm_ns = $&arm_ns"
  echo "rail_at_arm_v = $&rail"
end
.endc
.end
