* Input level shifter

.subckt lvshift VDDS VSS INP INN GP GN PB
* PMOS followers, W/L 6 at 1 uA: VSG near 0.36 V puts GP near 0.66 V
* Body tied to source in an n-well of their own, so gx stays near 1
XMFP VSS INP GP GP sg13_lv_pmos w=12u l=2u ng=2
XMFN VSS INN GN GN sg13_lv_pmos w=12u l=2u ng=2
* Current sources, one unit finger of PB (1 uA)
XMSP GP PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1
XMSN GN PB VDDS VDDS sg13_lv_pmos w=2u l=2u ng=1
.ends lvshift
