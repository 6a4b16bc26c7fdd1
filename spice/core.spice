* Gate-and-source-driven multiplier quad

.subckt core GP GN SP SN OP ON VSS
* One 3.32 um / 10 um finger a device, drawn in a two-by-two common-centroid grid: W/L 0.33 at
* L = 10 um. The flipped followers hold SP and SN stiff, so the whole of K' reaches G, and G is
* near 100 uA/V^2 here. Two 1.66 um fingers a device lowered G by 2.3 % and raised the threshold,
* which pushed the overdrive out of its window at ss, 85 C. At tt each device carries 1.1 uA at
* 0.14 V of overdrive.
XM1 OP GP SP VSS sg13_lv_nmos w=3.32u l=10u ng=1
XM2 ON GN SP VSS sg13_lv_nmos w=3.32u l=10u ng=1
XM3 OP GN SN VSS sg13_lv_nmos w=3.32u l=10u ng=1
XM4 ON GP SN VSS sg13_lv_nmos w=3.32u l=10u ng=1
.ends core
