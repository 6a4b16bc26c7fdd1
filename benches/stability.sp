* Loop gain of the transimpedance stage with four synapses on SUM

.include $ROOT/spice/synapse_array.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/tia.spice

* Input and weight of every synapse, differential, around the common modes
.include $ROOT/benches/common_mode.inc
.param xin=0 win=0

* Supply, reference behind 10 kOhm, enable high
vdd vdd 0 {vdd}
vref vref_s 0 {vdd/2}
rref vref_s vref 10k
ven en_s 0 {vdd}
ren en_s en 1k

* Inputs and weights through 1 kOhm, shared by the four synapses
vinp inp_s 0 {icm+xin/2}
vinn inn_s 0 {icm-xin/2}
vwp wp_s 0 {wcm+win/2}
vwn wn_s 0 {wcm-win/2}
rinp inp_s inp 1k
rinn inn_s inn 1k
rwp wp_s wp 1k
rwn wn_s wn 1k

* The row as in mimquad, with the loop opened at the amplifier's output
xbias vdd 0 en vdds vddt pb nbt enbuf enb wake wakeb bias
xarray vdds 0 pb inp inn wp wn sum inp inn wp wn sum
+ inp inn wp wn sum inp inn wp wn sum synapse_array
xota vdd vddt 0 vref sum amplifier nbt enbuf tia_ota
xfeedback vdd 0 sum out vref enbuf enb wake wakeb tia_feedback

* Estimated wire loads as in the row
.include $ROOT/benches/wires.inc

* Tian probe: every loop through VREF and through RT passes this wire
vprobe amplifier out dc 0 ac 1
iprobe 0 out dc 0 ac 0

* Next stage
cload out 0 2p
rload out vref 100k

.control
save v(amplifier) v(out) i(vprobe)

* Read the margin at zero input and at both signs of full scale
foreach point 0 1 2
  if $point = 0
    alterparam xin=0
    alterparam win=0
  end
  if $point = 1
    alterparam xin=0.1
    alterparam win=0.1
  end
  if $point = 2
    alterparam xin=0.1
    alterparam win=-0.1
  end
  reset

  * Inject voltage, then current
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1k 1g
  set voltage_plot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1k 1g

  * Combine the two injections into the return ratio
  let voltage_ratio = -{$voltage_plot}.v(amplifier) / {$voltage_plot}.v(out)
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
