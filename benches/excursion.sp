* Excursion of OUT from VREF through wake-up

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* Every synapse at full scale; each run sets the sign of the weights
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1 w0=0.1 w1=0.1 w2=0.1 w3=0.1

.control
save v(out) v(vref) v(en)
let excursion_high_v = -1
let excursion_low_v = 1

* Run both signs of the sum, with the 100 kOhm load and with 2 pF alone
foreach run 0 1 2 3
  if $run = 0
    set sign = 1
    set load = 100k
    set name = positive_100k
  end
  if $run = 1
    set sign = 1
    set load = 1t
    set name = positive_2p
  end
  if $run = 2
    set sign = -1
    set load = 100k
    set name = negative_100k
  end
  if $run = 3
    set sign = -1
    set load = 1t
    set name = negative_2p
  end
  alterparam w0=$sign*0.1
  alterparam w1=$sign*0.1
  alterparam w2=$sign*0.1
  alterparam w3=$sign*0.1
  reset

  * Replace the 100 kOhm by 1 TOhm for the capacitive load
  alter rload = $load

  * Wake at 5 us, sleep from 25 us to 27 us, wake again
  let supply = @vdd[dc]
  alter @ven[pwl] = [ 0 0 5u 0 5.001u $&supply 25u $&supply 25.001u 0 27u 0 27.001u $&supply ]

  * Start from every node at 0 V, as the wakeup bench does, because ngspice finds no
  * operating point for the extracted array's leakage balance at ss, 0 C.
  * The step is held to 10 ns, because with 20 ns ngspice stopped with 'timestep too small'
  * as the wake window closed after the sleep at ss_cold.
  tran 10n 50u 0 10n uic

  * Refuse a run that stopped short, so that its excursion is never read from part of the record
  let stop = time[length(time) - 1]
  if stop lt 49.99u
    echo "Error: run $name stopped at $&stop s, short of 50 us"
    quit 1
  end
  write excursion_{$name}.raw v(out) v(vref) v(en)

  * Take the extremes of OUT - VREF after both rising edges
  let swing = v(out) - v(vref)
  let awake = (time ge 5u) * (time le 25u) + (time ge 27u)
  let run_high_v = vecmax(swing * awake - 10 * (1 - awake))
  let run_low_v = vecmin(swing * awake + 10 * (1 - awake))
  echo "run $name"
  print run_high_v run_low_v
  let excursion_high_v = max(excursion_high_v, run_high_v)
  let excursion_low_v = min(excursion_low_v, run_low_v)
end

* Report the worst rise and dip of the four runs
let excursion_v = max(excursion_high_v, -excursion_low_v)
print excursion_high_v excursion_low_v excursion_v
.endc
.end
