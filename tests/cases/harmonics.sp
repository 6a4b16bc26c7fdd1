Sine with second and third harmonics
* 80 mV fundamental, 1.6 mV and 0.8 mV harmonics, so THD is -33.0103 dB.
v1 n1 0 sin(0.6 80m 1k)
v2 n2 n1 sin(0 1.6m 2k)
v3 n3 n2 sin(0 0.8m 3k)
r1 n3 out 1k
r2 out 0 1meg

.control
tran 1u 5m
write thd.raw v(out)
.endc
.end
