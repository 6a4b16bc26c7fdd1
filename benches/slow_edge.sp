* Wake-up from a slow enable edge

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* Every synapse at full scale with the sum positive
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1 w0=0.1 w1=0.1 w2=0.1 w3=0.1

.control
let supply = @vdd[dc]
let half = supply / 2
let edge_start = 2u
let charge_end = edge_start + 5u
let run_end = edge_start + 30u
let final_start = run_end - 2u

* Wake with the bench's usual 1 ns edge, then with a 1 us edge from a slow driver
foreach edge 1e-9 1e-6
  if $edge lt 1e-7
    set name = fast
  else
    set name = slow
  end
  reset

  * Start from the power-down operating point, which stands for a long sleep
  * The step is held to 10 ns, because the wake-up benches stopped with 'timestep too small' at 50 ns.
  let edge_end = edge_start + $edge
  alter @ven[pwl] = [ 0 0 $&edge_start 0 $&edge_end $&supply ]
  save v(en) v(out) v(vref) v(xrow.enb) v(xrow.enbuf) v(xrow.xbias.eni) v(xrow.xbias.enx) i(vdd)
  tran 10n $&run_end 0 10n

  * Refuse a run that stopped short
  let last = length(time) - 1
  let stop = time[last]
  if stop lt run_end - 1n
    echo "Error: the run with the $name edge stopped at $&stop s, short of $&run_end s"
    quit 1
  end
  write slow_edge_{$name}.raw v(en) v(out) v(vref) v(xrow.enb) v(xrow.enbuf) v(xrow.xbias.eni) v(xrow.xbias.enx) i(vdd)

  * Take the supply charge over 5 us from the edge start, the peak current after it and the final current
  let idd = -i(vdd)
  meas tran charge integ idd from=$&edge_start to=$&charge_end > /dev/null
  meas tran peak max idd from=$&edge_start to=$&run_end > /dev/null
  meas tran final avg idd from=$&final_start to=$&run_end > /dev/null
  let {$name}_charge_nc = charge * 1e9
  let {$name}_idd_peak_ua = peak * 1e6
  let {$name}_idd_final_ua = final * 1e6

  * Take the settled output and the largest excursion after the edge
  let swing = v(out) - v(vref)
  meas tran settled avg swing from=$&final_start to=$&run_end > /dev/null
  meas tran swing_high max swing from=$&edge_start to=$&run_end > /dev/null
  meas tran swing_low min swing from=$&edge_start to=$&run_end > /dev/null
  let {$name}_settled_v = settled
  let {$name}_excursion_v = max(abs(swing_high), abs(swing_low))
  echo "$name edge of $edge"
  print {$name}_charge_nc {$name}_idd_peak_ua {$name}_idd_final_ua {$name}_settled_v {$name}_excursion_v

  * Count the crossings of VDD / 2 on each enable node, where more than one is an oscillation
  let before = last - 1
  foreach node enb enbuf
    let above = v(xrow.$node) gt half
    let changes = abs(above[1,$&last] - above[0,$&before])
    let {$name}_{$node}_crossings = mean(changes) * length(changes)
  end
  foreach node eni enx
    let above = v(xrow.xbias.$node) gt half
    let changes = abs(above[1,$&last] - above[0,$&before])
    let {$name}_{$node}_crossings = mean(changes) * length(changes)
  end
  print {$name}_enb_crossings {$name}_enbuf_crossings {$name}_eni_crossings {$name}_enx_crossings
end
.endc
.end
