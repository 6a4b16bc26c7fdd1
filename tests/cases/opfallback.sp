Operating point found only by the transient fallback
* The tanh source is too steep for gmin and source stepping, so ngspice-45
* falls back to its transient op, which succeeds. The run ends normally.
vs s 0 dc 0.4
r1 s a 1
b1 a 0 i = tanh(1e5*(v(a)-0.5))
c1 a 0 1p
.options itl1=5

.control
set num_threads=1
op
print v(a)
.endc
.end
