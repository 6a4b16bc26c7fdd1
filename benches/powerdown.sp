* Power-down current with the enable low

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Enable low throughout, inputs and weights at full scale, reference applied
.param enstart=0 tenable=1
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1 w0=0.1 w1=0.1 w2=0.1 w3=0.1

.control
* The operating point with the enable low is the leakage balance, so the transient only confirms it
tran 100n 40u
meas tran idd avg i(vdd) from=20u to=40u
meas tran iref avg i(vref) from=20u to=40u
let idd_na = -idd * 1e9
let iref_na = -iref * 1e9
* Count the reference current whichever way it flows
let itotal_na = idd_na + abs(iref_na)
print idd_na iref_na itotal_na
.endc
.end
