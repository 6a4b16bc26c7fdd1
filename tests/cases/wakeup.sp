RC step behind an enable pulse
* The enable falls before it rises, so a measurement taken from the wrong
* edge reads 40 us long. The step starts the 5 us time constant.
ven en 0 pwl(0 1.2 10u 1.2 10.01u 0 50u 0 50.01u 1.2)
vref vref 0 dc 0.6
vstep in 0 pwl(0 0.6 50u 0.6 50.01u 0.8)
r1 in out 10k
c1 out 0 500p

.control
tran 0.1u 150u
write wakeup.raw v(out) v(vref) v(en)
set filetype=ascii
write wakeup_ascii.raw v(out) v(vref) v(en)
.endc
.end
