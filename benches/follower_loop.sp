* Loop gain of a flipped weight follower in the row

.include $ROOT/spice/synapse.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/row.inc

* Row built from the schematic synapse, because the loop closes inside the drawn array.
* Synapse 0 is built from its blocks, with the loop of its WP follower opened between the
* follower's drain and the shunt's gate.
xbias vdd 0 en vdds vddt pb nbt enbuf enb wake wakeb bias
xshift0 vdds 0 inp0 inn0 gp0 gn0 pb lvshift
xfollowp0 vdds 0 wp0 sp0 ap0 pb fvf_follower
xshuntp0 sp0 shunt0 0 fvf_shunt
xfollown0 vdds 0 wn0 sn0 an0 pb fvf_follower
xshuntn0 sn0 an0 0 fvf_shunt
xquad0 gp0 gn0 sp0 sn0 op0 on0 0 core
xsub0 vdds 0 op0 on0 sum subtractor
xsyn1 vdds 0 inp1 inn1 wp1 wn1 pb sum synapse
xsyn2 vdds 0 inp2 inn2 wp2 wn2 pb sum synapse
xsyn3 vdds 0 inp3 inn3 wp3 wn3 pb sum synapse
xtia vdd vddt 0 vref sum out nbt enbuf enb wake wakeb tia
.include $ROOT/benches/wires.inc

* Tian probe in the follower's loop
vprobe ap0 shunt0 dc 0 ac 1
iprobe 0 shunt0 dc 0 ac 0

.control
save v(ap0) v(shunt0) i(vprobe)

* Read the margin at zero input and at both signs of full scale
foreach point 0 1 2
  if $point = 0
    set xin = 0
    set win = 0
  end
  if $point = 1
    set xin = 0.1
    set win = 0.1
  end
  if $point = 2
    set xin = 0.1
    set win = -0.1
  end
  foreach k 0 1 2 3
    alterparam x{$k}=$xin
    alterparam w{$k}=$win
  end
  reset

  * Inject voltage, then current
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 10g
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 10g

  * Combine the two injections into the return ratio
  let voltage_ratio = -{$voltage_plot}.v(ap0) / {$voltage_plot}.v(shunt0)
  let current_ratio = -i(vprobe) / (1 + i(vprobe))
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac loop_dc_db find vdb(loop) at=1k > /dev/null
  meas ac crossover when loop_mag=1 fall=1 > /dev/null
  meas ac crossover_phase find loop_phase when loop_mag=1 fall=1 > /dev/null
  let pm_deg = 180 + crossover_phase
  let ugf_mhz = crossover / 1meg
  print loop_dc_db pm_deg ugf_mhz
end
.endc
.end
