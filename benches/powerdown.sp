* Power-down current with the enable low

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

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

* Print each pin's current into the macro, and add them whichever way they flow
let ipins_na = 0
foreach pin en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3
  meas tran ipin avg i(v$pin) from=20u to=40u > /dev/null
  let i_{$pin}_na = -ipin * 1e9
  print i_{$pin}_na
  let ipins_na = ipins_na + abs(ipin) * 1e9
end
let itotal_na = idd_na + abs(iref_na) + ipins_na
print idd_na iref_na ipins_na itotal_na
.endc
.end
