Julvex test-mode bit with the output 50 mV on either side of three thresholds
.include benches/harness.inc
.include spice/seq_cosim.spice
.include benches/decisions.inc

* the fixed test weights give (7/9)(vtest - vref); vtest sets the output 50 mV off each threshold
.param nk=6 test_0=1
.param dth_0=-0.2 dth_1=-0.2 dth_2=0 dth_3=0 dth_4=0.2 dth_5=0.2
.param out_0=-0.25 out_1=-0.15 out_2=-0.05 out_3=0.05 out_4=0.15 out_5=0.25
.param dv0_0={9 / 7 * out_0} dv0_1={9 / 7 * out_1} dv0_2={9 / 7 * out_2}
.param dv0_3={9 / 7 * out_3} dv0_4={9 / 7 * out_4} dv0_5={9 / 7 * out_5}
.param dv1_0={dv0_0} dv2_0={dv0_0} dv3_0={dv0_0} dv4_0={dv0_0} dv5_0={dv0_0} dv6_0={dv0_0} dv7_0={dv0_0} dv8_0={dv0_0}
.param dv1_1={dv0_1} dv2_1={dv0_1} dv3_1={dv0_1} dv4_1={dv0_1} dv5_1={dv0_1} dv6_1={dv0_1} dv7_1={dv0_1} dv8_1={dv0_1}
.param dv1_2={dv0_2} dv2_2={dv0_2} dv3_2={dv0_2} dv4_2={dv0_2} dv5_2={dv0_2} dv6_2={dv0_2} dv7_2={dv0_2} dv8_2={dv0_2}
.param dv1_3={dv0_3} dv2_3={dv0_3} dv3_3={dv0_3} dv4_3={dv0_3} dv5_3={dv0_3} dv6_3={dv0_3} dv7_3={dv0_3} dv8_3={dv0_3}
.param dv1_4={dv0_4} dv2_4={dv0_4} dv3_4={dv0_4} dv4_4={dv0_4} dv5_4={dv0_4} dv6_4={dv0_4} dv7_4={dv0_4} dv8_4={dv0_4}
.param dv1_5={dv0_5} dv2_5={dv0_5} dv3_5={dv0_5} dv4_5={dv0_5} dv5_5={dv0_5} dv6_5={dv0_5} dv7_5={dv0_5} dv8_5={dv0_5}

.end
