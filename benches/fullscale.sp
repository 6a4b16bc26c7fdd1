* Full scale of one synapse at the four quadrant corners

.include $ROOT/spice/synapse_array.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/single.inc

.control
* Read synapse 0's current from SUM as (OUT - SUM) / RT, since only synapse 0 feeds SUM
let i_out = vector(4)
let quadrant = 0

* Run the quadrants (+,+) (+,-) (-,+) (-,-)
foreach input 0.1 0.1 -0.1 -0.1
  if quadrant = 0 or quadrant = 2
    set weight = 0.1
  else
    set weight = -0.1
  end
  alterparam x0=$input
  alterparam w0=$weight
  reset
  op
  let i_out[quadrant] = (v(out) - v(sum)) / @n.xtia.xfb.xrt.nr1[r_dc]
  let quadrant = quadrant + 1
end
print i_out
write fullscale.raw i_out
.endc
.end
