* Supply power with all four synapses active

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* Full-scale product on every synapse, so the output stage drives its load
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1 w0=0.1 w1=0.1 w2=0.1 w3=0.1

.control
tran 10n 20u
let supply = -i(vdd) * v(vdd)
meas tran supply_avg avg supply from=10u to=20u
let power_uw = supply_avg * 1e6
print power_uw
.endc
.end
