* Wake-up from the enable edge with a full-scale product applied

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Enable rises at 5 us, every synapse at +100 mV by +100 mV
.param enstart=0 tenable=5u
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1 w0=0.1 w1=0.1 w2=0.1 w3=0.1

.control
* Run 20 us past the limit and 20 us more to show that the output holds
tran 10n 50u 0 50n
write wakeup.raw v(out) v(vref) v(en)
.endc
.end
