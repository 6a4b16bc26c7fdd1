* Four synapses at full scale, both signs of the sum

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* Power up with the enable low, and wake at 1 us
.param enstart=0 tenable=1u
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1

.control
* Start from power-up rather than an operating point. At ss, 0 C the negative full scale with the
* inputs high and the weights low failed gmin and source stepping and the transient fallback.
foreach sign 1 -1
  set name = positive
  if $sign = -1
    set name = negative
  end
  alterparam w0=$sign*0.1
  alterparam w1=$sign*0.1
  alterparam w2=$sign*0.1
  alterparam w3=$sign*0.1
  reset
  tran 10n 20u 0 10n uic

  * Refuse a run that stopped short
  let stop = time[length(time) - 1]
  if stop lt 19.99u
    echo "Error: run with weight sign $sign stopped at $&stop s, short of 20 us"
    quit 1
  end

  * Average the settled output over the last 2 us
  let swing = v(out) - v(vref)
  meas tran out_{$name} avg swing from=18u to=20u
  let swing_v = abs(out_{$name})
  print out_{$name} swing_v
end
.endc
.end
