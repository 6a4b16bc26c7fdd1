* Gate-and-source-driven multiplier quad

.subckt core GP GN SP SN OP ON VSS
* W/L 0.54 at L = 10 um: G near 100 uA/V^2 against the followers, 54 um^2 of gate for offset
* At tt each device carries 1.7 uA at 0.13 V of overdrive, not the 2.4 uA of a W/L 0.8 quad,
* because W/L 0.8 gave a full scale 24 % high with these followers
XM1 OP GP SP VSS sg13_lv_nmos w=5.4u l=10u ng=1
XM2 ON GN SP VSS sg13_lv_nmos w=5.4u l=10u ng=1
XM3 OP GN SN VSS sg13_lv_nmos w=5.4u l=10u ng=1
XM4 ON GP SN VSS sg13_lv_nmos w=5.4u l=10u ng=1
.ends core
