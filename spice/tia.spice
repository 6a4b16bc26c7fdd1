* Summing transimpedance amplifier

.subckt tia_ota VDD VDDT VSS INP INN OUT NBT ENBUF
* Every n-well goes to VDD, because VDDT collapses in power-down while OUT stays at VREF.

* First stage
XMT TAIL NBT VSS VSS sg13_lv_nmos w=2u l=2u ng=1 $ one NBT finger, 2 uA, which lowers gm1 and leaves current for XM6
XM1 X INP TAIL VSS sg13_lv_nmos w=16u l=4u ng=2 $ 64 um^2 each for 0.7 mV of pair offset
XM2 D INN TAIL VSS sg13_lv_nmos w=16u l=4u ng=2 $ matches XM1
XM3 D D VDDT VDD sg13_lv_pmos w=6u l=4u ng=1 $ long for low flicker and low gm against the pair
XM4 X D VDDT VDD sg13_lv_pmos w=6u l=4u ng=1 $ matches XM3

* Output stage
XM5 OUT X VDDT VDD sg13_lv_pmos w=12u l=0.5u ng=1 $ 16 times XM4's W/L, so it carries XM6's current with X near the level of D; short for gm
XM6 OUT NBT SINK VSS sg13_lv_nmos w=18u l=2u ng=9 $ nine NBT fingers, 20 uA; at ss, 0 C with seven, OUT could not sink the 8.4 uA of negative full scale with the inputs 25 mV high
XSWS SINK ENBUF VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 $ opens the sink in power-down, where XM6 leaked 117 nA from OUT at ff_hot; 12 nA as a stack

* Output stage hold-off
* Holds X at VDDT while the enable is low, so the output PMOS stays off as VDDT rises ahead of NBT
XMH X ENBUF VDDT VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* Miller compensation
* The zero sits well below crossover, so the loop crosses on the output stage with the zero's lead.
* Crossover then grows with the square of the bias current, which peaks at ff, 0 C, 1.26 V.
XRZ X Z VSS rppd w=0.5u l=160u b=0 $ 81 kOhm, zero near 1.8 MHz; at 92 kOhm the margin at ff, 0 C, 1.26 V falls to 70 degrees
XCC Z OUT cap_cmim w=28u l=28u $ 1.2 pF

* Estimated wire loads
XWX X VSS cparasitic c=5f
XWINP INP VSS cparasitic c=10f
XWINN INN VSS cparasitic c=10f
XWOUT OUT VSS cparasitic c=10f
.ends tia_ota

.subckt tia_feedback VDD VSS SUM OUT VREF ENBUF ENB WAKE WAKEB
XRT OUT FB VSS rppd w=0.5u l=95u b=0 $ RT, 48 kOhm at tt, set by l alone for a largest full-scale swing under 0.28 V (ff, 0 C, 1.26 V, slow passives)
XCF OUT FB cap_cmim w=24u l=24u $ 0.86 pF, feedback corner near 3.5 MHz

* Feedback switch
* The switch sits at the virtual-ground end, so its on-resistance stays linear.
XSN FB ENBUF SUM VSS sg13_lv_nmos w=16u l=0.4u ng=2 $ under 500 Ohm at ss, 1.14 V; L above minimum for leakage
XSP FB ENB SUM VDD sg13_lv_pmos w=8u l=0.4u ng=1 $ half of XSN, since it adds little at mid-rail

* Wake-up bypass across RT
* While the synapses' NMOS mirrors charge, their surplus current flows through here into the
* output stage, which holds OUT at VREF as a follower. Both ends sit at VREF in power-down, so
* the bypass leaks nothing there although WAKEB then rests near 0 V.
XBYN FB WAKE OUT VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ with XBYP 0.5 to 4.8 kOhm at mid-rail, so 14 uA moves OUT by tens of mV
XBYP FB WAKEB OUT VDD sg13_lv_pmos w=8u l=0.13u ng=1 $ twice XBYN for the weaker PMOS

* Power-down clamp
XCLN OUT ENB VREF VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ 6 kOhm at ff_hot holds OUT within 1 mV of VREF against 120 nA of output stage leakage; small, as its gate leaks from ENB
XCLP OUT ENBUF VREF VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ keeps the clamp under 0.1 MOhm at ss, 1.14 V, where XCLN has little gate drive

* Estimated wire load
XWFB FB VSS cparasitic c=5f
.ends tia_feedback

.subckt tia VDD VDDT VSS VREF SUM OUT NBT ENBUF ENB WAKE WAKEB
XOTA VDD VDDT VSS VREF SUM OUT NBT ENBUF tia_ota
XFB VDD VSS SUM OUT VREF ENBUF ENB WAKE WAKEB tia_feedback
.ends tia
