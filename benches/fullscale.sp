Julvex output at plus and minus full scale
.include benches/harness.inc
.include spice/seq_cosim.spice
.include benches/outputs.inc

* nine packets of +400 mV, then nine of -400 mV
.param nk=2
.param wt0_0=1 wt1_0=1 wt2_0=1 wt3_0=1 wt4_0=1 wt5_0=1 wt6_0=1 wt7_0=1 wt8_0=1
.param dv0_0=0.4 dv1_0=0.4 dv2_0=0.4 dv3_0=0.4 dv4_0=0.4 dv5_0=0.4 dv6_0=0.4 dv7_0=0.4 dv8_0=0.4
.param dv0_1=-0.4 dv1_1=-0.4 dv2_1=-0.4 dv3_1=-0.4 dv4_1=-0.4 dv5_1=-0.4 dv6_1=-0.4 dv7_1=-0.4 dv8_1=-0.4
.end
