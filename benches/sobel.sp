Julvex Sobel output for 400 mV step edges of both signs
.include benches/harness.inc
.include spice/seq_cosim.spice
.include benches/outputs.inc

* rows (-1 -2 -1) (0 0 0) (1 2 1); the bottom row steps up from vref, then down
.param nk=2
.param wt0_0=-1 wt1_0=-2 wt2_0=-1 wt6_0=1 wt7_0=2 wt8_0=1
.param dv6_0=0.4 dv7_0=0.4 dv8_0=0.4
.param dv6_1=-0.4 dv7_1=-0.4 dv8_1=-0.4
.end
