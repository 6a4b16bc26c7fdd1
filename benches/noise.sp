* Output noise current of one synapse

.include $ROOT/spice/synapse_array.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/single.inc

.control
* Take the transimpedance from RT at this corner
op
let rt = @n.xtia.xfb.xrt.nr1[r_dc]
print rt

* Run .noise at OUT with the inputs at zero and the weight at 0, +100 mV and -100 mV
* The sweep runs past 20 kHz because the decade grid stops short of its end.
* The first write starts the file afresh, the others add their spectra to it.
foreach weight 0 0.1 -0.1
  alterparam w0=$weight
  reset
  noise v(out) vinp0 dec 50 1 100k
  setplot previous
  echo "noise plot $curplot at w0 = $weight V"
  write noise.raw onoise_spectrum
  set appendwrite
end
.endc
.end
