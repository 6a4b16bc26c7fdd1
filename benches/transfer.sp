* Output current of one synapse against its input, for five weights

.include $ROOT/spice/synapse_array.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/single.inc

.control
* Sweep x0 from -100 to +100 mV in 5 mV steps at each weight, 41 points a weight
let points = 41
let runs = 5 * points
let input = vector(runs)
let weight = vector(runs)
let current = vector(runs)
let run = 0

* Only synapse 0 feeds SUM, so its current is (OUT - SUM) / RT
foreach level -0.1 -0.05 0 0.05 0.1
  alterparam w0=$level
  let point = 0
  while point < points
    let x = -0.1 + 0.2 * point / (points - 1)
    alterparam x0=$&x
    reset
    op
    let input[run] = x
    let weight[run] = $level
    let current[run] = (v(out) - v(sum)) / @n.xtia.xfb.xrt.nr1[r_dc]
    let point = point + 1
    let run = run + 1
  end
end
write transfer.raw input weight current

* Show the four full-scale quadrants in uA
let i_nn_ua = current[0] * 1e6
let i_pn_ua = current[points - 1] * 1e6
let i_np_ua = current[runs - points] * 1e6
let i_pp_ua = current[runs - 1] * 1e6
print i_pp_ua i_pn_ua i_np_ua i_nn_ua
.endc
.end
