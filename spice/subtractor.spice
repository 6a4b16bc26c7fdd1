* Current subtractor

.subckt subtractor VDDS VSS OP ON IOUT
* PMOS mirrors at W/L 5 and 100 um^2: VSG under 0.59 V at 5 uA in ss, 0 C, 16 nA of offset
* OP and ON sit near 0.75 V at tt, well above the 0.60 V of the plan, which leaves the quad drains
* more margin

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
* The top device (W/L 10, four fingers) is a cascode for the bottom pair. At W/L 0.6 the quad's
* common-mode current, which moves with the input and weight common modes, moved NM by 150 mV
* and the offset by 35 nA; at W/L 10 the offset moves by 15 nA.
* The diode side's top device is drawn as two two-finger devices at the ends of the row
XMDA1 NM NM NDA VSS sg13_lv_nmos w=10u l=2u ng=2
XMDA2 NM NM NDA VSS sg13_lv_nmos w=10u l=2u ng=2
XMDB NDA NM NDB VSS sg13_lv_nmos w=2.7u l=10u ng=1
XMDC NDB NM VSS VSS sg13_lv_nmos w=2.7u l=10u ng=1
XMOA IOUT NM NOA VSS sg13_lv_nmos w=20u l=2u ng=4
XMOB NOA NM NOB VSS sg13_lv_nmos w=2.7u l=10u ng=1
XMOC NOB NM VSS VSS sg13_lv_nmos w=2.7u l=10u ng=1
.ends subtractor
