* Wake-up on a 4 us supply ramp with EN tied to VDD

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array, on a supply that ramps
xrow vddr 0 vddr inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad
vramp vddr 0 pwl(0 0 4u {vdd})

* VREF follows VDD / 2 on the ramp behind 10 kOhm, as in the wakeup bench
evref vref_ramp 0 vddr 0 0.5
rref_ramp vref_ramp vref 10k

* Every synapse at full scale with the sum negative, and 2 pF alone, where the ramp wakes worst
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1 w0=-0.1 w1=-0.1 w2=-0.1 w3=-0.1

.control
let supply = @vdd[dc]
alter rref = 1e15
alter rload = 1t
save v(out) v(vref) v(vddr)

* Start from every node at 0 V, as after a long time unpowered
tran 10n 14u 0 10n uic

* Refuse a run that stopped short
let last = time[length(time) - 1]
if last lt 13.99u
  echo "Error: the ramp stopped at $&last s, short of 14 us"
  quit 1
end

* Take the largest |OUT - VREF| from VDD reaching 1.14 V, or its final value at a 1.14 V corner
let on_level = min(1.14, supply) * 0.999
meas tran supply_on when v(vddr)=$&on_level rise=1
let swing = v(out) - v(vref)
meas tran high_v max swing from=$&supply_on to=14u
meas tran low_v min swing from=$&supply_on to=14u
let excursion_v = max(abs(high_v), abs(low_v))
print high_v low_v excursion_v
.endc
.end
