RC transient that aborts on a 1e-21 s edge
* A 1 kV step this steep under these tolerances stops ngspice-45 with
* 'Timestep too small' at 1 us. The raw file it leaves is well formed.
vstep in 0 pwl(0 0 1u 0 1.000000000000001u 1k)
r1 in out 1m
c1 out 0 1u
r2 out 0 1meg
vref vref 0 dc 0.6
ven en 0 pwl(0 0 0.5u 0 0.51u 1.2)
.options reltol=1e-12 abstol=1e-24 vntol=1e-18 chgtol=1e-30 trtol=1e-3

.control
tran 1n 5u
write abort.raw v(out) v(vref) v(en)
.endc
.end
