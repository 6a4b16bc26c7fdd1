* Current subtractor

.subckt subtractor VDDS VSS OP ON IOUT
* PMOS mirrors at W/L 5 and 100 um^2: VSG under 0.59 V at 5 uA in ss, 0 C, 16 nA of offset
* OP and ON sit near 0.72 V at tt, not 0.60 V, because each diode carries 3.4 uA and drops 0.46 V,
* which leaves the quad drains more margin

* PMOS mirror from OP to IOUT
XMPD OP OP VDDS VDDS sg13_lv_pmos w=22u l=4.5u ng=4
XMPO IOUT OP VDDS VDDS sg13_lv_pmos w=22u l=4.5u ng=4

* PMOS mirror from ON into the NMOS mirror
XMND ON ON VDDS VDDS sg13_lv_pmos w=22u l=4.5u ng=4
XMNO NM ON VDDS VDDS sg13_lv_pmos w=22u l=4.5u ng=4

* NMOS mirror pulling from IOUT
* Each side is a wide top device over two narrow L = 10 um devices in series, because the models
* stop at L = 10 um. The narrow bottom sets NM near VREF at every corner, so both PMOS copies see
* the same VSD as IOUT and their common error is a gain error, not an offset.
* The top device, four times the bottom pair's W/L, keeps the bottom pair's VDS equal on both sides.
XMDA NM NM NDA VSS sg13_lv_nmos w=6u l=10u ng=1
XMDB NDA NM NDB VSS sg13_lv_nmos w=3u l=10u ng=1
XMDC NDB NM VSS VSS sg13_lv_nmos w=3u l=10u ng=1
XMOA IOUT NM NOA VSS sg13_lv_nmos w=6u l=10u ng=1
XMOB NOA NM NOB VSS sg13_lv_nmos w=3u l=10u ng=1
XMOC NOB NM VSS VSS sg13_lv_nmos w=3u l=10u ng=1
.ends subtractor
