* Wake-up from the enable edge with a full-scale product applied

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* Enable rises at 5 us, every synapse at +100 mV by +100 mV
.param enstart=0 tenable=5u
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1 w0=0.1 w1=0.1 w2=0.1 w3=0.1

.control
* Run 20 us past the limit and 20 us more to show that the output holds
* The run starts from every node at 0 V, as after power-up with the enable low, because
* ngspice finds no operating point for the extracted array's leakage balance at ss, 0 C.
* The step is held to 10 ns, because with 50 ns ngspice stopped with 'timestep too small' at the
* enable edge at tt.
tran 10n 50u 0 10n uic
write wakeup.raw v(out) v(vref) v(en)

* Show the output at rest in power-down and awake at full scale
let swing = v(out) - v(vref)
meas tran asleep_v avg swing from=3u to=4.9u
meas tran awake_v avg swing from=45u to=50u
print asleep_v awake_v

* Measure the largest excursion of the output from the reference after the edge
meas tran excursion_high_v max swing from=5u to=50u
meas tran excursion_low_v min swing from=5u to=50u
let excursion_v = max(abs(excursion_high_v), abs(excursion_low_v))
print excursion_high_v excursion_low_v excursion_v
.endc
.end
