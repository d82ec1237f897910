* amp and cmfb in the transfer configuration: gain and summing-node ratio over the output swing, loop phase margins

.param plate_step=0.45 cm_step=0
.option method=gear reltol=1e-4

.include benches/amp_fixture.inc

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
