* Weight source followers

* Flipped voltage follower: the follower's current is fixed by its PMOS source, and the NMOS shunt
* takes the follower's bias plus whatever the quad draws from the node, by local feedback. A fixed
* sink left the quad's common-mode and full-scale current to the follower, which fell to 1.7 uA
* at ss, 0 C with the inputs 25 mV high and the weights 25 mV low.
.subckt wfollow VDDS VSS WP WN SP SN PB
XFOLLOWP VDDS VSS WP SP AP PB fvf_follower
XSHUNTP SP AP VSS fvf_shunt
XFOLLOWN VDDS VSS WN SN AN PB fvf_follower
XSHUNTN SN AN VSS fvf_shunt
.ends wfollow

* Follower and its source
* The two are a subcircuit of their own, and the shunt another, so that a testbench can open the
* loop between them.
.subckt fvf_follower VDDS VSS W S A PB
* Four 3.96 um / 1 um devices in series: W/L 0.99 sets the quad's overdrive, and the short
* fingers give the least spread of it over corners; 16 um^2 of gate for 1 mV of weight offset
XMF1 A W F1 VSS sg13_lv_nmos w=3.96u l=1u ng=1
XMF2 F1 W F2 VSS sg13_lv_nmos w=3.96u l=1u ng=1
XMF3 F2 W F3 VSS sg13_lv_nmos w=3.96u l=1u ng=1
XMF4 F3 W S VSS sg13_lv_nmos w=3.96u l=1u ng=1
* Seven 1.5 um / 1.5 um fingers, W/L 1 as PB's unit fingers: 7 uA at tt, 4.1 uA at ss, 85 C, above
* the 3.5 uA floor. Half the gate of 2 um / 2 um fingers, so PB settles before the quads draw at wake-up.
XMB A PB VDDS VDDS sg13_lv_pmos w=10.5u l=1.5u ng=7
.ends fvf_follower

.subckt fvf_shunt S A VSS
* W/L 0.25 puts A near 0.62 to 0.9 V over the corners and common modes, between the follower
* stack's and the source's needs; its 25 um^2 of gate sets the loop's dominant pole, 57 degrees
* of margin at worst where 16 um^2 gave 50
XMS S A VSS VSS sg13_lv_nmos w=2.5u l=10u ng=1
.ends fvf_shunt
