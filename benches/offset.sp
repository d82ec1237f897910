Julvex residual output offset with nine equal inputs under Sobel weights
.include benches/harness.inc
.include spice/seq_cosim.spice

.param nk=1
.param wt0_0=-1 wt1_0=-2 wt2_0=-1 wt6_0=1 wt7_0=2 wt8_0=1
.param dv0_0=0.4 dv1_0=0.4 dv2_0=0.4 dv3_0=0.4 dv4_0=0.4 dv5_0=0.4 dv6_0=0.4 dv7_0=0.4 dv8_0=0.4

* the run ends 30 ns after its sample, before the comparator's strobe, which it does not need
.csparam tend={tfirst + 2.35u}

.control
set num_threads=1
save outp outn valid
tran 5n $&tend uic
let vd = v(outp) - v(outn)
meas tran tvalid when v(valid)=0.5 rise=1
let tsample = tvalid + 250n
meas tran out find vd at=$&tsample
let out_mv = out * 1000
echo "out_mv = $&out_mv"
.endc
.end
