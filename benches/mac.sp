* Four synapses at full scale, both signs of the sum

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

.control
* Start at zero input, then walk every synapse to +100 mV by +100 mV in two steps,
* each from the last operating point, because a fresh one at full scale at ss, 0 C
* with the common modes off nominal fell back to a transient
let input_mid = @vinp0[dc]
let weight_mid = @vwp0[dc]
op
foreach step 0.025 0.05
  let low_input = input_mid - $step
  let high_input = input_mid + $step
  let low_weight = weight_mid - $step
  let high_weight = weight_mid + $step
  foreach k 0 1 2 3
    alter vinp{$k} dc = $&high_input
    alter vinn{$k} dc = $&low_input
    alter vwp{$k} dc = $&high_weight
    alter vwn{$k} dc = $&low_weight
  end
  op
end
let out_positive = v(out) - v(vref)
let swing_v = abs(out_positive)
print out_positive swing_v

* Walk every weight down to -100 mV in 50 mV steps, each from the last operating point
foreach step 0.05 0 -0.05 -0.1
  let low_weight = weight_mid - $step / 2
  let high_weight = weight_mid + $step / 2
  foreach k 0 1 2 3
    alter vwp{$k} dc = $&high_weight
    alter vwn{$k} dc = $&low_weight
  end
  op
end
let out_negative = v(out) - v(vref)
let swing_v = abs(out_negative)
print out_negative swing_v
.endc
.end
