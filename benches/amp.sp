* amp and cmfb in the transfer configuration: gain over the output swing, dm and cm loop phase margins

.param plate_step=0.45
.option method=gear reltol=1e-4

* supply and bias references
vdd vdd 0 {vdd}
ibp vbp 0 1u
xbp vbp vbp vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
ibn vdd vbn 1u
xbn vbn vbn 0 0 sg13_lv_nmos w=0.5u l=2u ng=1 m=1
vocm vocm_div 0 {0.45*vdd}
rocm vocm_div vocm 50k

* clock phases at 10 MHz
* The dc values give .op and .ac the phase-2 state.
vp1 p1 0 dc 0 pulse(0 {vdd} 3n 150p 150p 46.85n 100n)
vp1b p1_b 0 dc {vdd} pulse({vdd} 0 3n 150p 150p 46.85n 100n)
vp2 p2 0 dc {vdd} pulse(0 {vdd} 53n 150p 150p 46.85n 100n)
vp2b p2_b 0 dc 0 pulse({vdd} 0 53n 150p 150p 46.85n 100n)

* preset in cycle 0, autozero until cycle 3, az2 opening 2 ns after az1
vpre pre 0 dc 0 pwl(0 {vdd} 100.5n {vdd} 100.65n 0)
vpreb pre_b 0 dc {vdd} pwl(0 0 100.5n 0 100.65n {vdd})
vaz1 az1 0 dc 0 pwl(0 {vdd} 300.5n {vdd} 300.65n 0)
vaz1b az1_b 0 dc {vdd} pwl(0 0 300.5n 0 300.65n {vdd})
vaz2 az2 0 dc 0 pwl(0 {vdd} 302.5n {vdd} 302.65n 0)
vhold hold 0 0

* device under test with loop probes (dm in both outputs, cm in the foot gate)
xamp vdd 0 vbp vcmfb_a sump sumn outp_a outn_a az1 az1_b az2 hold amp
xcmfb vdd 0 outp outn vocm vbn vcmfb p1 p1_b p2 p2_b pre pre_b hold cmfb
vdp outp outp_a dc 0 ac 0
idp 0 outp_a dc 0 ac 0
vdn outn outn_a dc 0 ac 0
idn 0 outn_a dc 0 ac 0
vcp vcmfb_a vcmfb dc 0 ac 0
icp 0 vcmfb dc 0 ac 0

* input capacitors
* Each packet steps the input plates by 0.45 V in phase 2, 2 ns after p2 rises.
xcinp sump platep cap_cmim w=8.1u l=8.1u m=1
xcinn sumn platen cap_cmim w=8.1u l=8.1u m=1
rplp platep_src platep 2k
rpln platen_src platen 2k
vplp platep_src 0 pwl(0 0
+ 355n 0 355.15n {1*plate_step} 455n {1*plate_step} 455.15n {2*plate_step} 555n {2*plate_step} 555.15n {3*plate_step} 655n {3*plate_step} 655.15n {4*plate_step}
+ 755n {4*plate_step} 755.15n {3*plate_step} 855n {3*plate_step} 855.15n {2*plate_step} 955n {2*plate_step} 955.15n {1*plate_step} 1055n {1*plate_step} 1055.15n 0
+ 1155n 0 1155.15n {-1*plate_step} 1255n {-1*plate_step} 1255.15n {-2*plate_step} 1355n {-2*plate_step} 1355.15n {-3*plate_step}
+ 1455n {-3*plate_step} 1455.15n {-4*plate_step})
vpln platen_src 0 pwl(0 0
+ 355n 0 355.15n {-1*plate_step} 455n {-1*plate_step} 455.15n {-2*plate_step} 555n {-2*plate_step} 555.15n {-3*plate_step} 655n {-3*plate_step} 655.15n {-4*plate_step}
+ 755n {-4*plate_step} 755.15n {-3*plate_step} 855n {-3*plate_step} 855.15n {-2*plate_step} 955n {-2*plate_step} 955.15n {-1*plate_step} 1055n {-1*plate_step} 1055.15n 0
+ 1155n 0 1155.15n {1*plate_step} 1255n {1*plate_step} 1255.15n {2*plate_step} 1355n {2*plate_step} 1355.15n {3*plate_step}
+ 1455n {3*plate_step} 1455.15n {4*plate_step})

* feedback capacitors, summing-node parasitics, comparator and next-stage inputs
xcoutp outp sump cap_cmim w=8.1u l=8.1u m=9
xcoutn outn sumn cap_cmim w=8.1u l=8.1u m=9
cpp sump 0 20f
cpn sumn 0 20f
clp outp 0 110f
cln outn 0 110f

* dc paths for .op and .ac
* An operating point cannot see stored charge, so the inverter gates take their autozeroed level
* and the foot gate is held at vbn + (outcm - vocm), where the sc loop holds it. The paths are
* 1e15 ohm in the transient and 1e6 H chokes for .ac only, because a 1e6 H choke stalls the
* transient timestep.
.param dc_path_r=1e15 dc_path_l=1e-12
rgatep xamp.gp gatep_l {dc_path_r}
lgatep gatep_l outp_a {dc_path_l}
rgaten xamp.gn gaten_l {dc_path_r}
lgaten gaten_l outn_a {dc_path_l}
bservo servo 0 v = v(vbn) + (v(outp) + v(outn))/2 - v(vocm)
rservo servo servo_l {dc_path_r}
lservo servo_l vcmfb {dc_path_l}

.control
set num_threads=1

* gain over the output swing
* Outputs step from -200 to +200 mV around vocm, 50 mV a packet. Each point is read at the end of
* the phase 1 after its packet, because 45 ns of phase 2 leaves a settling tail in gp - gn that is
* as large as one step of it.
save v(outp) v(outn) v(xamp.gp) v(xamp.gn)
tran 0.5n 1600n
linearize v(outp) v(outn) v(xamp.gp) v(xamp.gn)
let vod = v(outp) - v(outn)
let vgd = v(xamp.gp) - v(xamp.gn)
let tstep = time[1] - time[0]
let gain = 1e9
let cycle = 6
let index = floor((cycle*100e-9 + 149e-9)/tstep + 0.5)
let od_last = vod[$&index]
let gd_last = vgd[$&index]
repeat 8
  let cycle = cycle + 1
  let index = floor((cycle*100e-9 + 149e-9)/tstep + 0.5)
  let od = vod[$&index]
  let gd = vgd[$&index]
  let step = -(od - od_last)/(gd - gd_last)
  if step < gain
    let gain = step
  end
  let od_last = od
  let gd_last = gd
end
echo "gain = $&gain"

* loop gains by double injection, voltage run then current run
* T = (Tv Ti - 1)/(Tv + Ti + 2), dm with antiphase probes in both outputs, cm in the foot gate
alterparam dc_path_r=1
alterparam dc_path_l=1e6
reset
save v(outp) v(outp_a) i(vdp) v(vcmfb) v(vcmfb_a) i(vcp)
alter @vdp[acmag] = 1
alter @vdn[acmag] = 1
alter @vdn[acphase] = 180
ac dec 50 10k 10g
let tv = -v(outp_a)/v(outp)
set dm_plot = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
alter @idn[acphase] = 180
ac dec 50 10k 10g
let ti = (1 + i(vdp))/(-i(vdp))
let tdm = ({$dm_plot}.tv*ti - 1)/({$dm_plot}.tv + ti + 2)
set tdm_plot = $curplot
alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @vcp[acmag] = 1
ac dec 50 10k 10g
let tv = -v(vcmfb)/v(vcmfb_a)
set cm_plot = $curplot
alter @vcp[acmag] = 0
alter @icp[acmag] = 1
ac dec 50 10k 10g
let ti = (1 + i(vcp))/(-i(vcp))
let tcm = ({$cm_plot}.tv*ti - 1)/({$cm_plot}.tv + ti + 2)

* phase margin at the first unity crossing
* A loop whose gain never reaches 1 prints -1.
let tloop = {$tdm_plot}.tdm
let result = 0
repeat 2
  let mag = abs(tloop)
  let phase = cph(tloop)*180/pi
  let k = 1
  let found = 0
  while k < length(mag)
    if mag[$&k] < 1
      let found = 1
      break
    end
    let k = k + 1
  end
  if mag[0] < 1
    let found = 0
  end
  let j = k - 1
  let frac = ln(mag[$&j])/(ln(mag[$&j]) - ln(mag[$&k]))
  let pm = 180 + phase[$&j] + frac*(phase[$&k] - phase[$&j])
  if found = 0
    let pm = -1
  end
  if result = 0
    let dm_pm = pm
    let tloop = tcm
  else
    let cm_pm = pm
  end
  let result = result + 1
end
echo "dm_pm_deg = $&dm_pm"
echo "cm_pm_deg = $&cm_pm"
.endc

.end
