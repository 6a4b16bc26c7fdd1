* THD of one synapse at the transimpedance output

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* 1 kHz sine of 80 mV amplitude on x0, weight at +100 mV
.param xamp=0.08 xfreq=1k w0=0.1

.control
* Settle for half a millisecond, then record two periods at 1 us steps
tran 1u 2.5m 0 1u
write thd.raw v(out)
.endc
.end
