* Supply sweep of the row from 0 V, against its operating point at the full supply

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array, as in the mac bench
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* VREF and EN follow the swept supply: VREF is half of it behind 10 kOhm and EN is tied to it
* behind 1 kOhm, as in the row. The row's own VREF and EN resistors are opened below, so at the
* full supply this is the row of the other benches. Inputs and weights stay at their common modes.
evref vref_sweep 0 vdd 0 0.5
rref_sweep vref_sweep vref 10k
ren_sweep vdd en 1k

.control
* Each point of a sweep gets up to 500 Newton iterations from the last one (50 by default)
option itl2=500
alter rref = 1e15
alter ren = 1e15

* Main nodes of the row: bias, supplies of the array and the TIA, TIA and each synapse
set nodes = ( xrow.vdds xrow.vddt xrow.pb xrow.nbt xrow.sum out xrow.xbias.dly xrow.wake )
foreach k 0 1 2 3
  set nodes = ( $nodes xrow.xarray.xsyn{$k}_sp xrow.xarray.xsyn{$k}_sn )
  set nodes = ( $nodes xrow.xarray.xsyn{$k}_xfollow_ap xrow.xarray.xsyn{$k}_xfollow_an )
  set nodes = ( $nodes xrow.xarray.xsyn{$k}_op xrow.xarray.xsyn{$k}_on )
end

* Sweep up from 0 V in 200 steps, each point starting from the last (plot dc1)
let supply = @vdd[dc]
let vstep = supply / 200
set supply = "$&supply"
set vstep = "$&vstep"
dc vdd 0 $supply $vstep

* Operating point at the full supply, found afresh (plot op1)
op

* Sweep down from that operating point (plot dc2)
dc vdd $supply 0 -$vstep

* Largest difference over the main nodes between the end of the upward sweep and the operating
* point, and between the upward and downward sweeps at every supply of the grid and over its
* upper half, where the row works
setplot dc1
let points = length(v(vdd))
let last = points - 1
let sweep_end_v = v(vdd)[last]
let sweep_op_diff_mv = 0
let sweep_hysteresis_mv = 0
let sweep_hysteresis_at_v = 0
let sweep_hysteresis_upper_mv = 0
foreach n $nodes
  let up = v($n)
  let down = dc2.v($n)
  let d = 1000 * abs(up[last] - op1.v($n))
  if d > sweep_op_diff_mv
    let sweep_op_diff_mv = d
    set worst_op = $n
  end
  let i = 0
  while i < points
    let d = 1000 * abs(up[i] - down[last - i])
    if d > sweep_hysteresis_mv
      let sweep_hysteresis_mv = d
      let sweep_hysteresis_at_v = v(vdd)[i]
      set worst_hysteresis = $n
    end
    if (d > sweep_hysteresis_upper_mv) & (2 * i >= last)
      let sweep_hysteresis_upper_mv = d
    end
    let i = i + 1
  end
end
echo "largest sweep-to-op difference at $worst_op, largest hysteresis at $worst_hysteresis"
print sweep_end_v sweep_op_diff_mv sweep_hysteresis_mv sweep_hysteresis_at_v sweep_hysteresis_upper_mv
.endc
.end
