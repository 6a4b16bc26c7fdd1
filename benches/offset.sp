* Offset current of one synapse into the summing node

.include $ROOT/spice/synapse_array.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/single.inc

.control
* Settle at zero inputs, then read the current through RT
tran 50n 20u
meas tran vout avg v(out) from=10u to=20u
meas tran vsum avg v(sum) from=10u to=20u
let rt = @n.xtia.xfb.xrt.nr1[r_dc]
let ioffset_na = (vout - vsum) / rt * 1e9
print rt ioffset_na
.endc
.end
