* Input levels of the enable pin

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

.control
* Sweep EN across the supply
let supply = @vdd[dc]
let high = supply - 0.1
dc ven 0 $&supply 1m

* Take VIL where a header or the TIA's switches start to turn on, and VIH where all are fully on:
* ENB drives the headers, ENBUF the feedback switch and the clamps.
meas dc enb_high when v(xrow.enb)=$&high fall=1
meas dc enbuf_low when v(xrow.enbuf)=0.1 rise=1
meas dc enb_low when v(xrow.enb)=0.1 fall=1
meas dc enbuf_high when v(xrow.enbuf)=$&high rise=1
let half = supply / 2
meas dc threshold_v when v(xrow.enb)=$&half fall=1
let vil_v = min(enb_high, enbuf_low)
let vih_v = max(enb_low, enbuf_high)
print vil_v vih_v threshold_v
.endc
.end
