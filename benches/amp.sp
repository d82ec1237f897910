* amp and cmfb in the transfer configuration: gain and summing-node ratio over the output swing, loop phase margins

.param plate_step=0.45 cm_step=0
.option method=gear reltol=1e-4

* supply, bias cell and amplifier supply meter
vdd vdd 0 {vdd}
xbias vdd 0 vdd vbp vbn vocm bias
vmeter vdd vdd_amp 0

* clock phases at 10 MHz
* The dc values give .op and .ac the phase-2 state.
vp1 p1 0 dc 0 pulse(0 {vdd} 3n 150p 150p 46.85n 100n)
vp1b p1_b 0 dc {vdd} pulse({vdd} 0 3n 150p 150p 46.85n 100n)
vp2 p2 0 dc {vdd} pulse(0 {vdd} 53n 150p 150p 46.85n 100n)
vp2b p2_b 0 dc 0 pulse({vdd} 0 53n 150p 150p 46.85n 100n)

* autozero until cycle 3, az2 opening 2 ns after az1
* The dc values hold autozero. They are set to the transfer state before the loop analyses.
vaz1 az1 0 dc {vdd} pwl(0 {vdd} 300.5n {vdd} 300.65n 0)
vaz1b az1_b 0 dc 0 pwl(0 0 300.5n 0 300.65n {vdd})
vaz2 az2 0 dc {vdd} pwl(0 {vdd} 302.5n {vdd} 302.65n 0)
vaz2b az2_b 0 dc 0 pwl(0 0 302.5n 0 302.65n {vdd})
vhold hold 0 0

* device under test with loop probes in both outputs and in the foot gate
xamp vdd_amp 0 vbp vcmfb_a sump sumn outp_a outn_a az1 az1_b az2 hold vbf amp
xcmfb vdd_amp 0 outp outn vocm vbf vcmfb p1 p1_b p2 p2_b az2 az2_b hold cmfb
vdp outp outp_a dc 0 ac 0
idp 0 outp_a dc 0 ac 0
vdn outn outn_a dc 0 ac 0
idn 0 outn_a dc 0 ac 0
vcp vcmfb_a vcmfb dc 0 ac 0
icp 0 vcmfb dc 0 ac 0

* input capacitors
* Each packet steps the two input plates by plate_step in opposite directions in phase 2, 2 ns after
* p2 rises. cm_step moves both plates the same way with every packet, as the common-mode charge of
* the array does, so the common mode drifts with the count of packets.
.param up={plate_step + cm_step} dn={-plate_step + cm_step}
xcinp sump platep cap_cmim w=8.11u l=8.11u m=1
xcinn sumn platen cap_cmim w=8.11u l=8.11u m=1
rplp platep_src platep 2k
rpln platen_src platen 2k
vplp platep_src 0 pwl(0 0
+ 355n 0 355.15n {1*up} 455n {1*up} 455.15n {2*up} 555n {2*up} 555.15n {3*up} 655n {3*up} 655.15n {4*up}
+ 755n {4*up} 755.15n {3*up} 855n {3*up} 855.15n {2*up} 955n {2*up} 955.15n {1*up} 1055n {1*up} 1055.15n 0
+ 1155n 0 1155.15n {-1*dn} 1255n {-1*dn} 1255.15n {-2*dn} 1355n {-2*dn} 1355.15n {-3*dn}
+ 1455n {-3*dn} 1455.15n {-4*dn})
vpln platen_src 0 pwl(0 0
+ 355n 0 355.15n {1*dn} 455n {1*dn} 455.15n {2*dn} 555n {2*dn} 555.15n {3*dn} 655n {3*dn} 655.15n {4*dn}
+ 755n {4*dn} 755.15n {3*dn} 855n {3*dn} 855.15n {2*dn} 955n {2*dn} 955.15n {1*dn} 1055n {1*dn} 1055.15n 0
+ 1155n 0 1155.15n {-1*up} 1255n {-1*up} 1255.15n {-2*up} 1355n {-2*up} 1355.15n {-3*up}
+ 1455n {-3*up} 1455.15n {-4*up})

* feedback capacitors behind copies of the array's output-plate gates
xcoutp plate_outp sump cap_cmim w=8.11u l=8.11u m=9
xcoutn plate_outn sumn cap_cmim w=8.11u l=8.11u m=9
xmnop outp az2_b plate_outp 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xmpop plate_outp az2 outp vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xmnon outn az2_b plate_outn 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1
xmpon plate_outn az2 outn vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
xmnvp vocm az2 plate_outp 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpvp plate_outp az2_b vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xmnvn vocm az2 plate_outn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xmpvn plate_outn az2_b vocm vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* array wiring, summing-node switches, comparator and next-stage inputs
cplp plate_outp 0 5f
cpln plate_outn 0 5f
cpp sump 0 20f
cpn sumn 0 20f
clp outp 0 110f
cln outn 0 110f

* dc paths for .op and .ac
* An operating point cannot see stored charge. Each pmos gate is tied to the level it held in the
* autozero operating point, each nmos gate to vgn, and the foot gate to vbf + (outcm - vocm), where
* the sc loop holds it. The paths are 1e15 ohm in the transient and 1e6 H chokes for .ac only,
* because a 1e6 H choke stalls the transient timestep.
.param dc_path_r=1e15 dc_path_l=1e-12
vazp pgate_p_dc 0 0
vazn pgate_n_dc 0 0
rpgp xamp.pgate_p pgp_l {dc_path_r}
lpgp pgp_l pgate_p_dc {dc_path_l}
rpgn xamp.pgate_n pgn_l {dc_path_r}
lpgn pgn_l pgate_n_dc {dc_path_l}
bvgn vgn_dc 0 v = v(xamp.vgn)
rngp xamp.ngate_p ngp_l {dc_path_r}
lngp ngp_l vgn_dc {dc_path_l}
rngn xamp.ngate_n ngn_l {dc_path_r}
lngn ngn_l vgn_dc {dc_path_l}
bservo servo 0 v = v(vbf) + (v(outp) + v(outn))/2 - v(vocm)
rservo servo servo_l {dc_path_r}
lservo servo_l vcmfb {dc_path_l}

.control
set num_threads=1

* autozero operating point
* Values kept across plots are shell variables. Every result starts from a sentinel, because a
* failed analysis or let leaves the old value in place.
let vazp_v = 0
op
let vdd_v = v(vdd)
let vazp_v = v(xamp.pgate_p)
let vazn_v = v(xamp.pgate_n)
set vdd_dc = "$&vdd_v"
set vazp_dc = "$&vazp_v"
set vazn_dc = "$&vazn_v"
set valid = 1
set op_valid = 1
if vazp_v < 0.1
  set valid = 0
  set op_valid = 0
  echo "error: no autozero operating point"
end

* gain and summing-node ratio over the output swing
* The outputs step from -200 to +200 mV around vocm, 50 mV a packet. Each point is read at the end
* of the phase 1 after its packet, because 45 ns of phase 2 leaves a settling tail in the gate
* differences that is as large as one step of them.
let tend = 0
save i(vmeter) v(outp) v(outn) v(sump) v(sumn) v(xamp.pgate_p) v(xamp.pgate_n) v(xamp.ngate_p) v(xamp.ngate_n)
tran 0.5n 1600n
let last = length(time) - 1
let tend = time[$&last]
if tend < 1599n
  set valid = 0
  echo "error: transient ended at $&tend s"
end
linearize i(vmeter) v(outp) v(outn) v(sump) v(sumn) v(xamp.pgate_p) v(xamp.pgate_n) v(xamp.ngate_p) v(xamp.ngate_n)
let vod = v(outp) - v(outn)
let vsd = v(sump) - v(sumn)
let vgp = v(xamp.pgate_p) - v(xamp.pgate_n)
let vgn = v(xamp.ngate_p) - v(xamp.ngate_n)
let tstep = time[1] - time[0]
let first = floor(700n/tstep + 0.5)
let final = floor(1500n/tstep + 0.5)
let supply = i(vmeter)
let amp_ua = 1e6*mean(supply[$&first,$&final])
let gain_p = 1e9
let gain_n = 1e9
let ratio = 0
let cycle = 6
let index = floor((cycle*100n + 149n)/tstep + 0.5)
let od_last = vod[$&index]
let gp_last = vgp[$&index]
let gn_last = vgn[$&index]
repeat 8
  let cycle = cycle + 1
  let index = floor((cycle*100n + 149n)/tstep + 0.5)
  let od = vod[$&index]
  let gp = vgp[$&index]
  let gn = vgn[$&index]
  if abs(gp - gp_last) < 1e-9 or abs(gn - gn_last) < 1e-9 or abs(od - od_last) < 10m
    set valid = 0
    echo "error: no output step at cycle $&cycle"
  else
    let step_p = -(od - od_last)/(gp - gp_last)
    let step_n = -(od - od_last)/(gn - gn_last)
    if step_p < gain_p
      let gain_p = step_p
    end
    if step_n < gain_n
      let gain_n = step_n
    end
  end
  if abs(od) > 50m
    let point = vsd[$&index]/od
    if abs(point) > abs(ratio)
      let ratio = point
    end
  end
  let od_last = od
  let gp_last = gp
  let gn_last = gn
end
let gain = gain_p
if gain_n < gain_p
  let gain = gain_n
end
if gain > 1e8 or ratio = 0
  set valid = 0
  echo "error: no gain reading"
end
if $valid = 1
  echo "gain = $&gain"
  echo "gain_pmos = $&gain_p"
  echo "gain_nmos = $&gain_n"
  echo "sum_ratio = $&ratio"
  echo "amp_ua = $&amp_ua"
end

* transfer operating point
alterparam dc_path_r=1
alterparam dc_path_l=1e6
reset
alter vazp dc = $vazp_dc
alter vazn dc = $vazn_dc
alter vaz1 dc = 0
alter vaz1b dc = $vdd_dc
alter vaz2 dc = 0
alter vaz2b dc = $vdd_dc
op

* loop gains by double injection, voltage run then current run
* T = (Tv Ti - 1)/(Tv + Ti + 2). The differential loop has antiphase probes in both outputs. The
* common-mode loop has in-phase probes in both outputs, which break both of its paths (through cout
* and the offset capacitors, and through the cmfb and the foot). The foot gate alone is a diagnostic.
save v(outp) v(outp_a) i(vdp) v(vcmfb) v(vcmfb_a) i(vcp)
alter @vdp[acmag] = 1
alter @vdn[acmag] = 1
alter @vdn[acphase] = 180
ac dec 50 10k 10g
let tv = -v(outp_a)/v(outp)
set dmv_plot = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
alter @idn[acphase] = 180
ac dec 50 10k 10g
let tdm = 0
let ti = (1 + i(vdp))/(-i(vdp))
let tdm = ({$dmv_plot}.tv*ti - 1)/({$dmv_plot}.tv + ti + 2)
let points = length({$dmv_plot}.tv)
if points ne length(ti)
  let tdm = 0
end
set dm_plot = $curplot
alter @idp[acmag] = 0
alter @idn[acmag] = 0

alter @vdp[acmag] = 1
alter @vdn[acmag] = 1
alter @vdn[acphase] = 0
ac dec 50 10k 10g
let tv = -v(outp_a)/v(outp)
set cmv_plot = $curplot
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 1
alter @idn[acmag] = 1
alter @idn[acphase] = 0
ac dec 50 10k 10g
let tcm = 0
let ti = (1 + i(vdp))/(-i(vdp))
let tcm = ({$cmv_plot}.tv*ti - 1)/({$cmv_plot}.tv + ti + 2)
let points = length({$cmv_plot}.tv)
if points ne length(ti)
  let tcm = 0
end
set cm_plot = $curplot
alter @idp[acmag] = 0
alter @idn[acmag] = 0

alter @vcp[acmag] = 1
ac dec 50 10k 10g
let tv = -v(vcmfb)/v(vcmfb_a)
set footv_plot = $curplot
alter @vcp[acmag] = 0
alter @icp[acmag] = 1
ac dec 50 10k 10g
let tfoot = 0
let ti = (1 + i(vcp))/(-i(vcp))
let tfoot = ({$footv_plot}.tv*ti - 1)/({$footv_plot}.tv + ti + 2)
let points = length({$footv_plot}.tv)
if points ne length(ti)
  let tfoot = 0
end
set foot_plot = $curplot

* phase margin at the first unity crossing
* A loop whose gain never reaches 1 prints -1. A loop without a result prints nothing.
let loop = 0
repeat 3
  let tloop = 0
  if loop = 0
    let tloop = {$dm_plot}.tdm
  end
  if loop = 1
    let tloop = {$cm_plot}.tcm
  end
  if loop = 2
    let tloop = {$foot_plot}.tfoot
  end
  let mag = abs(tloop)
  let phase = cph(tloop)*180/pi
  let last = length(mag) - 1
  let pm = -1
  let k = 1
  if mag[0] > 1
    while k <= last
      if mag[$&k] < 1
        let j = k - 1
        let frac = ln(mag[$&j])/(ln(mag[$&j]) - ln(mag[$&k]))
        let pm = 180 + phase[$&j] + frac*(phase[$&k] - phase[$&j])
        break
      end
      let k = k + 1
    end
  end
  let low = mag[0]
  let peak = vecmax(mag)
  if last < 100 or $op_valid = 0
    echo "error: no loop gain in loop $&loop"
  else
    if loop = 0
      echo "dm_pm_deg = $&pm"
      echo "dm_loop_gain = $&low"
    end
    if loop = 1
      echo "cm_pm_deg = $&pm"
      echo "cm_loop_gain = $&low"
    end
    if loop = 2
      echo "foot_pm_deg = $&pm"
      echo "foot_loop_gain = $&peak"
    end
  end
  let loop = loop + 1
end
.endc

.end
