* Four synapses at full scale, both signs of the sum

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

.control
* Drive every synapse to +100 mV by +100 mV
alterparam x0=0.1
alterparam x1=0.1
alterparam x2=0.1
alterparam x3=0.1
alterparam w0=0.1
alterparam w1=0.1
alterparam w2=0.1
alterparam w3=0.1
reset
op
let out_positive = v(out) - v(vref)
let swing_v = abs(out_positive)
print out_positive swing_v

* Turn every weight to -100 mV
alterparam w0=-0.1
alterparam w1=-0.1
alterparam w2=-0.1
alterparam w3=-0.1
reset
op
let out_negative = v(out) - v(vref)
let swing_v = abs(out_negative)
print out_negative swing_v
.endc
.end
