TIA block testbench

.include $ROOT/spice/tia.spice

* Supply and reference
* The bench's own resistors are noiseless, so that .noise reads the TIA alone.
Vdd vdd 0 {vdd}
Vref vref_source 0 {vdd/2}
Rref vref_source vref 10k noisy=0

* Enable, high in the DC and AC runs and low until 10 us in the transient
Venbuf enbuf 0 dc {vdd} pulse(0 {vdd} 10u 1n 1n 1 2)
Venb enb 0 dc 0 pulse({vdd} 0 10u 1n 1n 1 2)

* Wake-up bypass and sink off
Vwake wake 0 0
Vwakeb wakeb 0 {vdd}

* TIA header
XHEADER vddt_header enb vdd vdd sg13_lv_pmos w=20u l=1u ng=2
Vsense vddt_header vddt 0

* NBT from one unit finger
Inbt vdd nbt dc 2u pulse(0 2u 10u 1n 1n 1 2)
XNBT nbt nbt 0 0 sg13_lv_nmos w=2u l=2u ng=1
XNBTOFF nbt enb 0 0 sg13_lv_nmos w=1u l=0.5u ng=1

* Summing current, full scale from 10 to 25 us in the transient
Iin 0 sum dc 0 ac 1 pulse(0 4u 10u 1n 1n 15u 100u)
Csum sum 0 1.5p

* Device and load
XDUT vdd vddt 0 vref sum out nbt enbuf enb wake wakeb tia
Cload out 0 2p
Rload out vref 100k noisy=0

* Resistors for the noise check
XRCHECK rcheck 0 0 rppd w=0.5u l=110u b=0
Icheck 0 rcheck dc 0 ac 1
Rcompare rcompare 0 50k
Icompare 0 rcompare dc 0 ac 1

.control
* Measures print to /dev/null, so that only the named figures reach the log.
save v(vdd) v(out) v(vref) v(sum) v(xdut.xfb.fb) v(rcheck) i(Vdd) i(Vref) i(Vsense)

* Sweep the input range
dc Iin -4u 4u 0.1u
let swing = v(out) - v(vref)
let last = length(swing) - 1
let out_pos_v = swing[last]
let out_neg_v = swing[0]
let rt_kohm = (out_neg_v - out_pos_v) / 8u / 1k
let index = vector(length(swing))
let line = out_neg_v + (out_pos_v - out_neg_v) * index / last
let lin_pct = 100 * vecmax(abs(swing - line)) / abs(out_pos_v)
let switch_drop = v(sum) - v(xdut.xfb.fb)
let switch_ohm = (switch_drop[last] - switch_drop[0]) / 8u
let switch_pct = 100 * switch_ohm / (rt_kohm * 1k)
print out_pos_v out_neg_v rt_kohm lin_pct switch_ohm switch_pct
set rt_kohm = "$&rt_kohm"
set full_scale_v = "$&out_pos_v"

* Sweep OUT over VREF +-0.3 V
let ilimit = 0.3 / (rt_kohm * 1k)
let istep = ilimit / 40
dc Iin -$&ilimit $&ilimit $&istep
let swing = v(out) - v(vref)
let last = length(swing) - 1
let index = vector(length(swing))
let line = swing[0] + (swing[last] - swing[0]) * index / last
let lin_wide_pct = 100 * vecmax(abs(swing - line)) / 0.3
let bottom = vecmin(v(out))
let top = vecmin(v(vdd) - v(out))
let headroom_v = min(bottom, top)
print lin_wide_pct headroom_v

* Measure the closed-loop bandwidth
ac dec 20 1k 100meg
let zmag = mag(v(out) - v(vref))
let zlow = zmag[0]
meas ac f3db when zmag=zlow/sqrt(2) fall=1 > /dev/null
let f3db_mhz = f3db / 1meg
let peaking_db = db(vecmax(zmag) / zlow)
print f3db_mhz peaking_db

* Integrate the noise, referred to a current through RT
* Clear the save list first, because .noise stores nothing while one is set.
delete all
noise v(out) Iin dec 20 1 20k
let inoise_na = onoise_total / ($rt_kohm * 1k) * 1e9
print inoise_na

* Compare rppd noise with an ideal resistor
ac lin 1 10k 10k
let rcheck_ohm = mag(v(rcheck))
alter Rcompare resistance = $&rcheck_ohm
noise v(rcheck) Icheck lin 1 10k 10k
set rppd_density = "$&onoise_spectrum"
noise v(rcompare) Icompare lin 1 10k 10k
let rppd_noise_ratio = $rppd_density / onoise_spectrum
print rppd_noise_ratio

* Power down, then wake into full scale
tran 2n 40u
meas tran idd_off avg i(Vdd) from=2u to=9.9u > /dev/null
meas tran iref_off avg i(Vref) from=2u to=9.9u > /dev/null
let idd_off_na = -idd_off * 1e9
let iref_off_na = -iref_off * 1e9
meas tran out_final find v(out) at=24.9u > /dev/null
let settle_error = abs(v(out) - out_final) / abs($full_scale_v)
meas tran settled when settle_error=0.01 cross=last from=10u to=24.9u > /dev/null
let settle_us = (settled - 10u) * 1e6
meas tran iddt_on avg i(Vsense) from=35u to=40u > /dev/null
let idd_ua = iddt_on * 1e6
print idd_off_na iref_off_na settle_us idd_ua

.endc
.end
