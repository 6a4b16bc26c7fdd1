* EN low pulses shorter than the shortest sleep of the wakeup bench

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* Every synapse at full scale; each run sets the sign of the weights
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1 w0=0.1 w1=0.1 w2=0.1 w3=0.1

.control
let supply = @vdd[dc]
save v(out) v(vref) v(en)

* Wake at 2 us, then EN low for 5, 10 and 15 ns, 10 us apart, with 2 pF alone
foreach sign 1 -1
  set case = positive
  if $sign = -1
    set case = negative
  end
  alterparam w0=$sign*0.1
  alterparam w1=$sign*0.1
  alterparam w2=$sign*0.1
  alterparam w3=$sign*0.1
  reset
  alter rload = 1t
  alter @ven[pwl] = [ 0 0 2u 0 2.001u $&supply 12u $&supply 12.001u 0 12.005u 0 12.006u $&supply 22u $&supply 22.001u 0 22.010u 0 22.011u $&supply 32u $&supply 32.001u 0 32.015u 0 32.016u $&supply ]
  tran 10n 42u 0 10n uic

  * Refuse a run that stopped short
  let last = time[length(time) - 1]
  if last lt 41.99u
    echo "Error: the run with weight sign $sign stopped at $&last s, short of 42 us"
    quit 1
  end

  * Take the settled output and the largest |OUT - VREF| after each pulse
  let swing = v(out) - v(vref)
  meas tran {$case}_settled avg swing from=11u to=12u
  meas tran {$case}_high_5ns max swing from=12u to=22u
  meas tran {$case}_low_5ns min swing from=12u to=22u
  meas tran {$case}_high_10ns max swing from=22u to=32u
  meas tran {$case}_low_10ns min swing from=22u to=32u
  meas tran {$case}_high_15ns max swing from=32u to=42u
  meas tran {$case}_low_15ns min swing from=32u to=42u
end
.endc
.end
