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

* Print each pin's current into the macro
foreach pin en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3
  meas tran ipin avg i(v$pin) from=10u to=20u > /dev/null
  let i_{$pin}_na = -ipin * 1e9
  print i_{$pin}_na
end

* Take the load's current out of VREF's, because the load returns it through VREF
let load = (v(out) - v(vref)) / @rload[resistance]
meas tran iref avg i(vref) from=10u to=20u > /dev/null
meas tran iload avg load from=10u to=20u > /dev/null
let i_vref_na = (iload - iref) * 1e9
print i_vref_na
.endc
.end
