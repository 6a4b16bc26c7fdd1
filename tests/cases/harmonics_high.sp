Sine with second, fifth and tenth harmonics
* 80 mV fundamental with 1.6 mV of each harmonic, so THD is -29.2082 dB
* over ten harmonics, -30.9691 dB over five and -33.9794 dB over four.
v1 n1 0 sin(0.6 80m 1k)
v2 n2 n1 sin(0 1.6m 2k)
v5 n5 n2 sin(0 1.6m 5k)
v10 n10 n5 sin(0 1.6m 10k)
r1 n10 out 1k
r2 out 0 1meg

.control
set num_threads=1
tran 1u 5m
write thd.raw v(out)
.endc
.end
