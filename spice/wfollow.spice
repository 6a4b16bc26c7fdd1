* Weight source followers

.subckt wfollow VDDS VSS WP WN SP SN NB
* NMOS followers, W/L 1.4: VGS near 0.47 V with body effect puts SP near 0.33 V
* At tt they carry 8.8 uA, not 7 uA, because the smaller quad takes 3.4 uA from each sink
XMFP VDDS WP SP VSS sg13_lv_nmos w=1.4u l=1u ng=1
XMFN VDDS WN SN VSS sg13_lv_nmos w=1.4u l=1u ng=1
* Sinks, six unit fingers of NB (12 uA): follower bias plus two quad currents
XMSP SP NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6
XMSN SN NB VSS VSS sg13_lv_nmos w=12u l=2u ng=6
.ends wfollow
