* Output noise current of one synapse

.include $ROOT/spice/synapse.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/single.inc

.control
* Take the transimpedance from RT at this corner
op
let rt = @n.xtia.xfb.xrt.nr1[r_dc]
print rt

* Run .noise at OUT with the inputs at zero, past 20 kHz because the grid stops short of its end
noise v(out) vinp0 dec 50 1 100k
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
