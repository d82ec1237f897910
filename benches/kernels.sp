Julvex output over a set of kernels
.include benches/harness.inc
.include spice/seq_cosim.spice
.include benches/outputs.inc

.param nk=6

* sobel x on a diagonal ramp
.param wt0_0=-1 wt1_0=-2 wt2_0=-1 wt6_0=1 wt7_0=2 wt8_0=1
.param dv0_0=-0.3 dv1_0=-0.2 dv2_0=-0.1 dv3_0=-0.1 dv4_0=0 dv5_0=0.1 dv6_0=0.1 dv7_0=0.2 dv8_0=0.3

* sobel y on the same ramp
.param wt0_1=-1 wt1_1=0 wt2_1=1 wt3_1=-2 wt4_1=0 wt5_1=2 wt6_1=-1 wt7_1=0 wt8_1=1

* box of nine +1 on a mixed patch with vref at the centre
.param wt0_2=1 wt1_2=1 wt2_2=1 wt3_2=1 wt4_2=1 wt5_2=1 wt6_2=1 wt7_2=1 wt8_2=1
.param dv0_2=0.35 dv1_2=-0.25 dv2_2=0.1 dv3_2=0.4 dv4_2=0 dv5_2=-0.4 dv6_2=0.2 dv7_2=-0.05 dv8_2=0.3

* plus full scale with weights of 2
.param wt0_3=2 wt1_3=2 wt2_3=2 wt3_3=2 wt4_3=1 wt5_3=0 wt6_3=0 wt7_3=0 wt8_3=0
.param dv0_3=0.4 dv1_3=0.4 dv2_3=0.4 dv3_3=0.4 dv4_3=0.4 dv5_3=0.4 dv6_3=0.4 dv7_3=0.4 dv8_3=0.4

* minus full scale with negative weights on positive inputs
.param wt0_4=-2 wt1_4=-2 wt2_4=-2 wt3_4=-2 wt4_4=-1

* weights of -2 to +2 with inputs at vref among them
.param wt0_5=-2 wt1_5=-1 wt2_5=0 wt3_5=1 wt4_5=2 wt5_5=-1 wt6_5=1 wt7_5=0 wt8_5=1
.param dv0_5=0.3 dv1_5=-0.2 dv2_5=0.25 dv3_5=0 dv4_5=0.35 dv5_5=-0.4 dv6_5=0 dv7_5=0.1 dv8_5=-0.25
.end
