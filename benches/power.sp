* Supply power with all four synapses active

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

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
