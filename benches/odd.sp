* Odd parts of one synapse's current at zero weight and at zero input

.include $ROOT/spice/synapse_array.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/single.inc

.control
* Read synapse 0's current at its pin, taken positive where it raises OUT
let current = vector(4)

* Run x = +-100 mV at w = 0, then w = +-100 mV at x = 0
let point = 0
foreach input 0.1 -0.1 0 0
  if point = 0 or point = 1
    set weight = 0
  end
  if point = 2
    set weight = 0.1
  end
  if point = 3
    set weight = -0.1
  end
  alterparam x0=$input
  alterparam w0=$weight
  reset
  op
  let current[point] = i(vsense0)
  let point = point + 1
end
print current

* Take the halves of the differences, which leave the even terms and the offset out
let input_odd_na = (current[0] - current[1]) / 2 * 1e9
let weight_odd_na = (current[2] - current[3]) / 2 * 1e9
print input_odd_na weight_odd_na
.endc
.end
