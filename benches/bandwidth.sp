* Bandwidth from one synapse input to the transimpedance output

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* AC on x0 with the weight at +100 mV
.param xac=1 w0=0.1

.control
ac dec 20 100 100meg
let gain = abs(v(out))
meas ac gain_low find gain at=1k
let gain_3db = gain_low / sqrt(2)
meas ac f3db when gain=$&gain_3db fall=1
let f3db_khz = f3db / 1000
print gain_low f3db_khz
.endc
.end
