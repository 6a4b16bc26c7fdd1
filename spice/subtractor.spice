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

* NMOS mirror pulling from IOUT, each side two L = 10 um devices in series
* because the models stop at L = 10 um, for 18 nA of offset at 5 uA
XMDA NM NM NDA VSS sg13_lv_nmos w=4u l=10u ng=1
XMDB NDA NM VSS VSS sg13_lv_nmos w=4u l=10u ng=1
XMOA IOUT NM NOA VSS sg13_lv_nmos w=4u l=10u ng=1
XMOB NOA NM VSS VSS sg13_lv_nmos w=4u l=10u ng=1
.ends subtractor
