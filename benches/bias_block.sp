Bias block testbench

* Supply and enable
VSUPPLY VDD 0 {vdd}
VENABLE ENSRC 0 PULSE(0 {vdd} 2u 1n 1n 6u 40u)
RENABLE ENSRC EN 1k

XBIAS VDD 0 EN VDDS VDDT PB NBT ENBUF ENB WAKE WAKEB bias

* Level shifter sources on PB
* Their drains are held at 0.66 V only while enabled, because a drain held up with VDDS off would forward-bias the n-well
VLSDRAIN LSBIAS 0 PULSE(0 0.66 2u 1n 1n 6u 40u)
XLS0 LSBIAS PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1
XLS1 LSBIAS PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1
XLS2 LSBIAS PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1
XLS3 LSBIAS PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1
XLS4 LSBIAS PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1
XLS5 LSBIAS PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1
XLS6 LSBIAS PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1
XLS7 LSBIAS PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1

* Weight follower sources on PB
* Their drains are held at 0.7 V only while enabled, as the level shifters' are
VWFDRAIN WFBIAS 0 PULSE(0 0.7 2u 1n 1n 6u 40u)
XWF0 WFBIAS PB VDDS VDDS sg13_lv_pmos w=14u l=2u ng=7
XWF1 WFBIAS PB VDDS VDDS sg13_lv_pmos w=14u l=2u ng=7
XWF2 WFBIAS PB VDDS VDDS sg13_lv_pmos w=14u l=2u ng=7
XWF3 WFBIAS PB VDDS VDDS sg13_lv_pmos w=14u l=2u ng=7
XWF4 WFBIAS PB VDDS VDDS sg13_lv_pmos w=14u l=2u ng=7
XWF5 WFBIAS PB VDDS VDDS sg13_lv_pmos w=14u l=2u ng=7
XWF6 WFBIAS PB VDDS VDDS sg13_lv_pmos w=14u l=2u ng=7
XWF7 WFBIAS PB VDDS VDDS sg13_lv_pmos w=14u l=2u ng=7

* TIA sinks on NBT
VTIADRAIN TIABIAS 0 0.6
XTS0 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1
XTS1 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1
XTS2 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1
XTS3 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1
XTS4 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1
XTS5 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1
XTS6 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1
XTS7 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1
XTS8 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1
XTS9 TIABIAS NBT 0 0 sg13_lv_nmos w=2u l=2u ng=1

* TIA feedback switch on ENBUF and ENB
VTGSIDE TGA 0 0.6
XTGN TGA ENBUF TGB 0 sg13_lv_nmos w=5.2u l=0.13u ng=1
XTGP TGA ENB TGB VDDT sg13_lv_pmos w=10.4u l=0.13u ng=2
XTGLOAD TGB 0 cparasitic c=50f

* Supply loads
* The rest of the row draws 137 uA at tt through an rppd of 8.6 kOhm, which makes 145 uA with the level shifter sources
VSYNLOAD VDDS SYNLOAD 0
XSYNLOAD SYNLOAD 0 0 rppd w=2u l=66u b=0
* Row well and junction capacitance, estimated
XSYNCAP VDDS 0 cap_cmim w=26u l=26u
VTIALOAD VDDT TIALOAD 0
XTIALOAD TIALOAD 0 0 rppd w=1u l=227u b=0

* Estimated wire loads
XWIREVDDS VDDS 0 cparasitic c=50f
XWIREVDDT VDDT 0 cparasitic c=50f
XWIREPB PB 0 cparasitic c=50f
XWIRENBT NBT 0 cparasitic c=50f
XWIREENB ENB 0 cparasitic c=30f
XWIREENBUF ENBUF 0 cparasitic c=30f
XWIREWAKE WAKE 0 cparasitic c=30f
XWIREWAKEB WAKEB 0 cparasitic c=30f

.control
save v(VDD) v(VDDS) v(VDDT) v(PB) v(NBT) i(VSUPPLY) i(VLSDRAIN) i(VWFDRAIN) i(VTIADRAIN) i(VSYNLOAD) i(VTIALOAD)
tran 1n 20u 0 2n

* Measure unit-finger currents
meas tran ipb avg i(VLSDRAIN) from=7u to=8u > /dev/null
meas tran iwf avg i(VWFDRAIN) from=7u to=8u > /dev/null
meas tran inbt avg i(VTIADRAIN) from=7u to=8u > /dev/null
let pb_unit_ua = ipb * 1e6 / 8
let follower_unit_ua = iwf * 1e6 / 56
let nbt_unit_ua = -inbt * 1e6 / 10
print pb_unit_ua follower_unit_ua nbt_unit_ua

* Measure settled levels
meas tran vdd_v avg v(VDD) from=7u to=8u > /dev/null
meas tran pb_v avg v(PB) from=7u to=8u > /dev/null
meas tran nbt_v avg v(NBT) from=7u to=8u > /dev/null
meas tran vdds_v avg v(VDDS) from=7u to=8u > /dev/null
meas tran vddt_v avg v(VDDT) from=7u to=8u > /dev/null
print pb_v nbt_v vdds_v vddt_v

* Measure block current
* The currents that the headers pass on to the loads are taken off the supply current
meas tran isyn avg i(VSYNLOAD) from=7u to=8u > /dev/null
meas tran ilsload avg i(VLSDRAIN) from=7u to=8u > /dev/null
meas tran itia avg i(VTIALOAD) from=7u to=8u > /dev/null
meas tran isupply avg i(VSUPPLY) from=7u to=8u > /dev/null
let vdds_load_ua = (isyn + ilsload + iwf) * 1e6
let block_ua = (-isupply - isyn - ilsload - iwf - itia) * 1e6
print block_ua

* Measure header drops
* The synapse header drop is also scaled to a row load of exactly 145 uA, because the rppd draws less at the slow corners
let vdds_drop_mv = (vdd_v - vdds_v) * 1e3
let vddt_drop_mv = (vdd_v - vddt_v) * 1e3
let vdds_drop_full_mv = vdds_drop_mv * (145 + block_ua) / (vdds_load_ua + block_ua)
print vdds_drop_mv vdds_drop_full_mv vddt_drop_mv vdds_load_ua

* Measure power-down current
meas tran idd_off avg i(VSUPPLY) from=17u to=20u > /dev/null
let idd_off_na = -idd_off * 1e9
print idd_off_na

* Measure wake-up to 1 %
* The last sample outside the band before EN falls sets each time
let window = (time gt 2u) * (time lt 8u)
let outside = (abs(v(VDDS) - vdds_v) gt 0.01 * vdds_v) * window
let wake_vdds_ns = (vecmax(time * outside) - 2.0005u) * 1e9
let outside = (abs(v(VDDT) - vddt_v) gt 0.01 * vddt_v) * window
let wake_vddt_ns = (vecmax(time * outside) - 2.0005u) * 1e9
let outside = (abs(v(PB) - pb_v) gt 0.01 * pb_v) * window
let wake_pb_ns = (vecmax(time * outside) - 2.0005u) * 1e9
let outside = (abs(v(NBT) - nbt_v) gt 0.01 * nbt_v) * window
let wake_nbt_ns = (vecmax(time * outside) - 2.0005u) * 1e9
print wake_vdds_ns wake_vddt_ns wake_pb_ns wake_nbt_ns
.endc

.end
