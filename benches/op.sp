* Operating point of the row

.include $ROOT/spice/synapse.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/row.inc

* Row built from the schematic synapse, because device currents and inner nodes
* of the drawn array cannot be probed in its extraction
xbias vdd 0 en vdds vddt pb nbt enbuf enb wake wakeb bias
xsyn0 vdds 0 inp0 inn0 wp0 wn0 pb sum synapse
xsyn1 vdds 0 inp1 inn1 wp1 wn1 pb sum synapse
xsyn2 vdds 0 inp2 inn2 wp2 wn2 pb sum synapse
xsyn3 vdds 0 inp3 inn3 wp3 wn3 pb sum synapse
xtia vdd vddt 0 vref sum out nbt enbuf enb wake wakeb tia
.include $ROOT/benches/wires.inc

.control
let quad_margin = vector(5)
let overdrive_min = vector(5)
let overdrive_max = vector(5)
let follower_min = vector(5)
let source_margin = vector(5)
let top_margin = vector(5)

* Run zero input, then the four full-scale quadrants on every synapse
let point = 0
foreach xin 0 0.1 0.1 -0.1 -0.1
  if point = 0
    set win = 0
  end
  if point = 1
    set win = 0.1
  end
  if point = 2
    set win = -0.1
  end
  if point = 3
    set win = 0.1
  end
  if point = 4
    set win = -0.1
  end
  alterparam x0=$xin
  alterparam x1=$xin
  alterparam x2=$xin
  alterparam x3=$xin
  alterparam w0=$win
  alterparam w1=$win
  alterparam w2=$win
  alterparam w3=$win
  reset
  op
  echo "point $&point: x = $xin V, w = $win V"

  * Print the row-level nodes
  print v(vdds) v(vddt) v(pb) v(nbt) v(sum) v(out) v(vref)

  let margin = 1
  let odmin = 1
  let odmax = 0
  let fmin = 1
  let smin = 1
  let tmin = 1
  foreach k 0 1 2 3
    * Print the synapse nodes
    print v(xsyn{$k}.gp) v(xsyn{$k}.gn) v(xsyn{$k}.sp) v(xsyn{$k}.sn) v(xsyn{$k}.op) v(xsyn{$k}.on)
    print v(xsyn{$k}.xfollow.ap) v(xsyn{$k}.xfollow.an)
    * Print the follower, level-shifter and shunt currents
    print @n.xsyn{$k}.xfollow.xfollowp.xmf4.nsg13_lv_nmos[ids] @n.xsyn{$k}.xfollow.xfollown.xmf4.nsg13_lv_nmos[ids]
    print @n.xsyn{$k}.xshift.xmfp.nsg13_lv_pmos[ids] @n.xsyn{$k}.xshift.xmfn.nsg13_lv_pmos[ids]
    print @n.xsyn{$k}.xfollow.xshuntp.xms.nsg13_lv_nmos[ids] @n.xsyn{$k}.xfollow.xshuntn.xms.nsg13_lv_nmos[ids]
    let fmin = min(fmin, @n.xsyn{$k}.xfollow.xfollowp.xmf4.nsg13_lv_nmos[ids])
    let fmin = min(fmin, @n.xsyn{$k}.xfollow.xfollown.xmf4.nsg13_lv_nmos[ids])
    * Margin of the follower stack's top device and of its source over saturation
    foreach side p n
      let top_q = @n.xsyn{$k}.xfollow.xfollow{$side}.xmf1.nsg13_lv_nmos[vds] - @n.xsyn{$k}.xfollow.xfollow{$side}.xmf1.nsg13_lv_nmos[vdss]
      let source_q = abs(@n.xsyn{$k}.xfollow.xfollow{$side}.xmb.nsg13_lv_pmos[vds]) - abs(@n.xsyn{$k}.xfollow.xfollow{$side}.xmb.nsg13_lv_pmos[vdss])
      echo "synapse $k follower $side: XMF1 margin $&top_q V, XMB margin $&source_q V"
      let tmin = min(tmin, top_q)
      let smin = min(smin, source_q)
    end
    foreach m 1 2 3 4
      * Print each quad device: current, overdrive, margin of VDS over its saturation voltage
      let ids_q = @n.xsyn{$k}.xquad.xm{$m}.nsg13_lv_nmos[ids]
      let vgt_q = @n.xsyn{$k}.xquad.xm{$m}.nsg13_lv_nmos[vgt]
      let sat_q = @n.xsyn{$k}.xquad.xm{$m}.nsg13_lv_nmos[vds] - @n.xsyn{$k}.xquad.xm{$m}.nsg13_lv_nmos[vdss]
      echo "synapse $k quad M$m: ids $&ids_q A, overdrive $&vgt_q V, VDS margin $&sat_q V"
      let margin = min(margin, sat_q)
      let odmin = min(odmin, vgt_q)
      let odmax = max(odmax, vgt_q)
    end
  end
  let quad_margin[point] = margin
  let overdrive_min[point] = odmin
  let overdrive_max[point] = odmax
  let follower_min[point] = fmin
  let source_margin[point] = smin
  let top_margin[point] = tmin
  let point = point + 1
end

* Summarise: overdrive and follower current at zero input, overdrive at the four
* quadrants, and the margins over every point
let quad_margin_mv = vecmin(quad_margin) * 1000
let overdrive_low_v = overdrive_min[0]
let overdrive_high_v = overdrive_max[0]
let overdrive_peaks = overdrive_min[1,4]
let overdrive_peak_low_v = vecmin(overdrive_peaks)
let overdrive_peaks = overdrive_max[1,4]
let overdrive_peak_high_v = vecmax(overdrive_peaks)
let follower_min_ua = follower_min[0] * 1e6
let follower_full_scale_ua = vecmin(follower_min) * 1e6
let source_margin_mv = vecmin(source_margin) * 1000
let top_margin_mv = vecmin(top_margin) * 1000
print quad_margin_mv overdrive_low_v overdrive_high_v overdrive_peak_low_v overdrive_peak_high_v
print follower_min_ua follower_full_scale_ua source_margin_mv top_margin_mv
.endc
.end
