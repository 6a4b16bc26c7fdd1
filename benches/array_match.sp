* Full-scale match of the four synapses of the array

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

.control
* Read the drop across RT at rest, every synapse at zero
* The results are made before the first analysis, so that they outlive its plot.
let current = vector(8)
let point = 0
let rest = 0
let rt = 0
op
let rest = v(out) - v(xrow.sum)
let rt = @n.xrow.xtia.xfb.xrt.nr1[r_dc]
print rest rt

* Take each synapse alone to +100 mV by +100 mV, then by -100 mV
* Its current is the change across RT over RT, so the idle synapses' offsets cancel.
let point = 0
foreach weight 0.1 -0.1
  foreach k 0 1 2 3
    alterparam x{$k}=0.1
    alterparam w{$k}=$weight
    reset
    op
    let current[point] = (v(out) - v(xrow.sum) - rest) / rt
    alterparam x{$k}=0
    alterparam w{$k}=0
    let point = point + 1
  end
end

* Compare each synapse with the mean of the four at the same sign
let positive = current[0,3]
let negative = current[4,7]
print positive negative
let deviation_positive_pct = 100 * vecmax(abs(positive - mean(positive))) / abs(mean(positive))
let deviation_negative_pct = 100 * vecmax(abs(negative - mean(negative))) / abs(mean(negative))
let deviation_pct = max(deviation_positive_pct, deviation_negative_pct)
print deviation_positive_pct deviation_negative_pct deviation_pct
.endc
.end
