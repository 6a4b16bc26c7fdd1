* Gate-and-source-driven multiplier quad

.subckt core GP GN SP SN OP ON VSS
* W/L 0.34 at L = 10 um: the flipped followers hold SP and SN stiff, so the whole of K' reaches
* G, and G is near 100 uA/V^2 here. At tt each device carries 1.1 uA at 0.14 V of overdrive.
XM1 OP GP SP VSS sg13_lv_nmos w=3.32u l=10u ng=1
XM2 ON GN SP VSS sg13_lv_nmos w=3.32u l=10u ng=1
XM3 OP GN SN VSS sg13_lv_nmos w=3.32u l=10u ng=1
XM4 ON GP SN VSS sg13_lv_nmos w=3.32u l=10u ng=1
.ends core
