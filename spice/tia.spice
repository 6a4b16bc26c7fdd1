* Summing transimpedance amplifier

.subckt tia_ota VDD VDDT VSS INP INN OUT NBT
* Every n-well goes to VDD, because VDDT collapses in power-down while OUT stays at VREF.

* First stage
XMT TAIL NBT VSS VSS sg13_lv_nmos w=4u l=2u ng=2 $ two NBT fingers, 4 uA
XM1 X INP TAIL VSS sg13_lv_nmos w=16u l=4u ng=2 $ 64 um^2 each for 0.7 mV of pair offset
XM2 D INN TAIL VSS sg13_lv_nmos w=16u l=4u ng=2 $ matches XM1
XM3 D D VDDT VDD sg13_lv_pmos w=6u l=4u ng=1 $ long for low flicker and low gm against the pair
XM4 X D VDDT VDD sg13_lv_pmos w=6u l=4u ng=1 $ matches XM3

* Output stage
XM5 OUT X VDDT VDD sg13_lv_pmos w=6u l=0.5u ng=1 $ short for gm and low load on X; X sits at the level of D
XM6 OUT NBT VSS VSS sg13_lv_nmos w=12u l=2u ng=6 $ six NBT fingers, 12 uA against 7 uA of peak load

* Miller compensation
XRZ X Z VSS rppd w=0.5u l=200u b=0 $ 100 kOhm puts the zero on the output pole
XCC Z OUT cap_cmim w=28u l=28u $ 1.2 pF

* Estimated wire loads
XWX X VSS cparasitic c=5f
XWINP INP VSS cparasitic c=10f
XWINN INN VSS cparasitic c=10f
XWOUT OUT VSS cparasitic c=10f
.ends tia_ota

.subckt tia_feedback VDD VSS SUM OUT ENBUF ENB
XRT OUT FB VSS rppd w=0.5u l=110u b=0 $ RT, 56 kOhm at tt, set by l alone
XCF OUT FB cap_cmim w=24u l=24u $ 0.86 pF, closed loop near 3 MHz

* Feedback switch
* The switch sits at the virtual-ground end, so its on-resistance stays linear.
XSN FB ENBUF SUM VSS sg13_lv_nmos w=16u l=0.4u ng=2 $ under 500 Ohm at ss, 1.14 V; L above minimum for leakage
XSP FB ENB SUM VDD sg13_lv_pmos w=8u l=0.4u ng=1 $ half of XSN, since it adds little at mid-rail

* Estimated wire load
XWFB FB VSS cparasitic c=5f
.ends tia_feedback

.subckt tia VDD VDDT VSS VREF SUM OUT NBT ENBUF ENB
XOTA VDD VDDT VSS VREF SUM OUT NBT tia_ota
XFB VDD VSS SUM OUT ENBUF ENB tia_feedback
.ends tia
