* one Sobel kernel, bottom row 400 mV above vref, for the active bench and seq's cells alone
.param nk=1
.param wt0_0=-1 wt1_0=-2 wt2_0=-1 wt6_0=1 wt7_0=2 wt8_0=1
.param dv6_0=0.4 dv7_0=0.4 dv8_0=0.4
