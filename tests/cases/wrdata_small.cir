* Makes wrdata_small.txt, the ngspice wrdata sample that the reader tests load
* run in this folder: ngspice -b wrdata_small.cir

vsine outp 0 sin(0.9 0.2 1g)
vsineb outn 0 sin(0.9 -0.2 1g)
vramp ramp 0 pwl(0 0 1n 1.8)
rload outp outn 1k
cload ramp 0 10f
rramp ramp 0 10k

.control
set num_threads=1
tran 20p 1n
set wr_singlescale
set wr_vecnames
wrdata wrdata_small.txt v(outp) v(outn) v(ramp)
.endc
.end
