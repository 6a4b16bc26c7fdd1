* Input levels of the enable pin

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

* Row with the drawn array
xrow vdd 0 en inp0 inn0 wp0 wn0 inp1 inn1 wp1 wn1 inp2 inn2 wp2 wn2 inp3 inn3 wp3 wn3 vref out mimquad

* Every synapse at full scale with the sum positive
.param x0=0.1 x1=0.1 x2=0.1 x3=0.1 w0=0.1 w1=0.1 w2=0.1 w3=0.1

.control
let supply = @vdd[dc]
let half = supply / 2
let past_half = 0.55 * supply
let limit = 200n
let low_limit = 0.1
let high_limit = supply - 0.1

* Ramp EN over 500 us each way. Against 1 ms ramps at ss_cold and ff_hot every EN level moved by
* 1 mV or less and the totals by under 0.05 nA, and the start of the ramp moves the total by 0.15 nA.
let ramp = 500u
let hold = 60u
let settled = hold / 2
let top = 0.7 * supply
let bottom = 0.3 * supply
let rise_end = hold + ramp
let fall_end = hold + ramp

* Ramp EN up from power-up with EN low to 0.7 VDD
* The run starts from every node at 0 V, because at ss_cold the power-down operating point needed
* the transient fallback; after 60 us it gives VIL at ff_hot within 1e-5 VDD of that start.
* The step is held to 100 ns, because with 1 us ngspice stopped with 'timestep too small' as the
* row woke. The run stops once ENB is low, because the wake window that follows needs 10 ns steps.
alter @ven[pwl] = [ 0 0 $&hold 0 $&rise_end $&top ]
save v(en) v(xrow.enb) i(vdd) i(vref) i(ven) i(vinp0) i(vinn0) i(vwp0) i(vwn0) i(vinp1) i(vinn1) i(vwp1) i(vwn1) i(vinp2) i(vinn2) i(vwp2) i(vwn2) i(vinp3) i(vinn3) i(vwp3) i(vwn3)
stop when v(xrow.enb) < $&low_limit
tran 100n $&rise_end 0 100n uic
delete all

* Refuse a run that stopped short of both the end of the ramp and a low ENB
let last = length(time) - 1
let stop = time[last]
let enb_last = v(xrow.enb)[last]
if stop lt rise_end - 1n and enb_last gt low_limit
  echo "Error: the rising ramp stopped at $&stop s with ENB at $&enb_last V"
  quit 1
end

* Count the power-down total as the powerdown bench does
let total = -i(vdd) + abs(i(vref))
foreach pin ven vinp0 vinn0 vwp0 vwn0 vinp1 vinn1 vwp1 vwn1 vinp2 vinn2 vwp2 vwn2 vinp3 vinn3 vwp3 vwn3
  let total = total + abs(i($pin))
end
let total_na = total * 1e9
write enable_rise.raw v(en) v(xrow.enb) total_na

* Print the total against EN, up to where the run stopped
meas tran total_zero avg total from=$&settled to=$&hold > /dev/null
let itotal_en0_na = total_zero * 1e9
echo "EN / VDD  total (nA)"
echo "0.0       $&itotal_en0_na"
let en_last = v(en)[last]
foreach tenth 1 2 3 4 5 6 7
  let level = supply * $tenth / 10
  if level lt en_last
    meas tran total_level find total when v(en)=$&level rise=1 > /dev/null
    let level_na = total_level * 1e9
    echo "0.$tenth       $&level_na"
  end
end
let level = 0.3 * supply
meas tran total_cmos find total when v(en)=$&level rise=1 > /dev/null
let itotal_en03_na = total_cmos * 1e9
print itotal_en0_na itotal_en03_na

* Take VIL where the total first rises through its limit
if total_zero gt limit
  echo "Error: the power-down total is over its limit already at EN = 0"
  quit 1
end
let vil_v = -1
meas tran vil_v find v(en) when total=$&limit rise=1 from=$&hold > /dev/null
if vil_v lt 0
  echo "Error: the power-down total never reached its limit on the rising ramp"
  quit 1
end
let vil_vdd = vil_v / supply

* Take the threshold where ENB falls through VDD / 2
let threshold_v = -1
meas tran threshold_v find v(en) when v(xrow.enb)=$&half fall=1 > /dev/null
if threshold_v lt 0
  echo "Error: ENB never fell through VDD / 2 on the rising ramp"
  quit 1
end
print vil_v vil_vdd threshold_v

* Ramp EN down from the awake operating point to 0.3 VDD
reset
alter @ven[pwl] = [ 0 $&supply $&hold $&supply $&fall_end $&bottom ]
save v(en) v(out) v(vref) v(xrow.enb) v(xrow.enbuf)

* The step is held to 50 ns, because with 100 ns ngspice stopped with 'timestep too small' at
* ss_cold as the input stage switched. The run stops once ENB is past VDD / 2.
stop when v(xrow.enb) > $&past_half
tran 50n $&fall_end 0 50n

* Refuse a run that stopped short of both the end of the ramp and ENB past VDD / 2
let last = length(time) - 1
let stop = time[last]
let enb_last = v(xrow.enb)[last]
if stop lt fall_end - 1n and enb_last lt past_half
  echo "Error: the falling ramp stopped at $&stop s with ENB at $&enb_last V"
  quit 1
end
write enable_fall.raw v(en) v(out) v(vref) v(xrow.enb) v(xrow.enbuf)

* Take the awake output before the ramp, and refuse a row that is not fully awake there
let swing = v(out) - v(vref)
meas tran out_awake_v avg swing from=$&settled to=$&hold > /dev/null
let deviation = abs(swing - out_awake_v) - 0.01 * abs(out_awake_v)
meas tran enb_start find v(xrow.enb) at=$&hold > /dev/null
meas tran enbuf_start find v(xrow.enbuf) at=$&hold > /dev/null
meas tran deviation_start find deviation at=$&hold > /dev/null
if enb_start gt low_limit or enbuf_start lt high_limit or deviation_start gt 0
  echo "Error: the row is not fully awake with EN at VDD"
  quit 1
end

* Take the EN level at which each condition of the awake row is first lost
let enb_lost_v = -1
let enbuf_lost_v = -1
let out_lost_v = -1
let threshold_fall_v = -1
meas tran enb_lost_v find v(en) when v(xrow.enb)=$&low_limit rise=1 from=$&hold > /dev/null
meas tran enbuf_lost_v find v(en) when v(xrow.enbuf)=$&high_limit fall=1 from=$&hold > /dev/null
meas tran out_lost_v find v(en) when deviation=0 rise=1 from=$&hold > /dev/null
meas tran threshold_fall_v find v(en) when v(xrow.enb)=$&half rise=1 from=$&hold > /dev/null
if enb_lost_v lt 0 or enbuf_lost_v lt 0 or out_lost_v lt 0 or threshold_fall_v lt 0
  echo "Error: the row never left the awake state on the falling ramp"
  quit 1
end
print out_awake_v enb_lost_v enbuf_lost_v out_lost_v threshold_fall_v

* Take VIH as the highest of the three
let vih_v = max(enb_lost_v, max(enbuf_lost_v, out_lost_v))
let vih_vdd = vih_v / supply
print vih_v vih_vdd
.endc
.end
