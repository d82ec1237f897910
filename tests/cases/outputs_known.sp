Known outputs for the kernel measurement
* outp - outn is held at out0 after the first valid edge and at out1 after the second
.param out0=0.18 out1=-0.175 ideal_a=0.1778 ideal_b=-0.1778 rises=2
.csparam ideal0={ideal_a} ideal1={ideal_b} ideal2=0 ideal3=0 ideal4=0 ideal5=0
.csparam kernels=2 tstop=5u
vvalid valid 0 pwl(0 0 1u 0 1.001u {1.2 * (rises > 0)} 2u {1.2 * (rises > 0)} 2.001u 0 3u 0 3.001u {1.2 * (rises > 1)})
voutp outp 0 pwl(0 0.5 1.1u 0.5 1.101u {0.5 + out0 / 2} 3.1u {0.5 + out0 / 2} 3.101u {0.5 + out1 / 2})
voutn outn 0 pwl(0 0.5 1.1u 0.5 1.101u {0.5 - out0 / 2} 3.1u {0.5 - out0 / 2} 3.101u {0.5 - out1 / 2})
.include ../../benches/outputs.inc
.end
