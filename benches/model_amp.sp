* amp and cmfb for the model: gate gains and summing-node ratio at every step of the swing, device capacitances, output noise

.param plate_step=0.45 cm_step=0
.option method=gear reltol=1e-4

.include benches/amp_fixture.inc

.control
set num_threads=1

* autozero operating point and the capacitances of the devices on the gates
* The model command writes the capacitance lines below from the netlist of the amplifier.
let vazp_v = 0
op
let vdd_v = v(vdd)
let vazp_v = v(xamp.pgate_p)
let vazn_v = v(xamp.pgate_n)
set vdd_dc = "$&vdd_v"
set vazp_dc = "$&vazp_v"
set vazn_dc = "$&vazn_v"
if vazp_v < 0.1
  echo "error: no autozero operating point"
end
*@capacitances

* one packet a cycle from cycle 3: levels 1 to 4 and back to 0
* Each level is read at the end of the phase 1 after its packet, and the summing node also at the end
* of the packet's phase 2, where the array opens Cin's plate. Cycle 2 is read before the first packet
* and holds the offset that autozero leaves.
save v(outp) v(outn) v(sump) v(sumn) v(xamp.pgate_p) v(xamp.pgate_n) v(xamp.ngate_p) v(xamp.ngate_n) v(vocm)
+ v(xamp.pmid_p) v(xamp.pmid_n) v(xamp.nmid_p) v(xamp.nmid_n)
tran 0.5n 1160n
let last = length(time) - 1
let tend = time[$&last]
if tend < 1159n
  echo "error: transient ended at $&tend s"
else
  linearize v(outp) v(outn) v(sump) v(sumn) v(xamp.pgate_p) v(xamp.pgate_n) v(xamp.ngate_p) v(xamp.ngate_n) v(vocm)
+ v(xamp.pmid_p) v(xamp.pmid_n) v(xamp.nmid_p) v(xamp.nmid_n)
  let vod = v(outp) - v(outn)
  let voc = (v(outp) + v(outn))/2 - v(vocm)
  let vsd = v(sump) - v(sumn)
  let vgp = v(xamp.pgate_p) - v(xamp.pgate_n)
  let vgn = v(xamp.ngate_p) - v(xamp.ngate_n)
  let vmp = v(xamp.pmid_p) - v(xamp.pmid_n)
  let vmn = v(xamp.nmid_p) - v(xamp.nmid_n)
  let tstep = time[1] - time[0]
  let cycle = 2
  repeat 9
    let index = floor((cycle*100n + 99.5n)/tstep + 0.5)
    let sdo = vsd[$&index]
    let index = floor((cycle*100n + 149n)/tstep + 0.5)
    let od = vod[$&index]
    let oc = voc[$&index]
    let sd = vsd[$&index]
    let gp = vgp[$&index]
    let gn = vgn[$&index]
    let mp = vmp[$&index]
    let mn = vmn[$&index]
    echo "level $&cycle od = $&od sd = $&sd gp = $&gp gn = $&gn oc = $&oc sd_open = $&sdo mp = $&mp mn = $&mn"
    let cycle = cycle + 1
  end
end

* transfer operating point, as in the loop analyses of the amp bench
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

* differential output noise of the closed loop
* The autozero of every kernel removes the density below about one over the kernel time (2.4 us),
* so the integral starts at 400 kHz. The noise input must be a source with an ac value.
let noise_total = -1
noise v(outp, outn) vdp dec 10 400k 20g
let noise_total = onoise_total
if noise_total > 0
  echo "noise_total = $&noise_total"
end
.endc

.end
