Known pass bits for the test-mode measurement
* kernel k holds pass at bit_k after its valid edge; the ideal outputs sit 50 mV off their thresholds
.param bit0=0 bit1=1 rises=2
.csparam ideal0=-0.25 ideal1=0.05 ideal2=0 ideal3=0 ideal4=0 ideal5=0
.csparam threshold0=-0.2 threshold1=0 threshold2=0 threshold3=0 threshold4=0 threshold5=0
.csparam kernels=2 tstop=5u supply=1.2
vvalid valid 0 pwl(0 0 1u 0 1.001u {1.2 * (rises > 0)} 2u {1.2 * (rises > 0)} 2.001u 0 3u 0 3.001u {1.2 * (rises > 1)})
vpass pass 0 pwl(0 0 1.2u 0 1.201u {1.2 * bit0} 3.2u {1.2 * bit0} 3.201u {1.2 * bit1})
voutp outp 0 0.5
voutn outn 0 0.5
.include ../../benches/decisions.inc
.end
