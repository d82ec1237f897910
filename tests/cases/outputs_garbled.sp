Kernel measurement with outn missing
.csparam ideal0=0.1778 ideal1=0 ideal2=0 ideal3=0 ideal4=0 ideal5=0
.csparam kernels=1 tstop=3u
vvalid valid 0 pwl(0 0 1u 0 1.001u 1.2)
voutp outp 0 0.6
.include ../../benches/outputs.inc
.end
