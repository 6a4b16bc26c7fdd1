* Bias and power-down block

.subckt bias VDD VSS EN VDDS VDDT PB NBT ENBUF ENB WAKE WAKEB

* Enable input
* Four narrow NMOS in series keep the crowbar current near 50 nA at EN = 0.3 VDD at ff_hot, where
* one such device draws 180 nA, and the stage switches near mid-supply at every corner.
XENN1 ENI EN ENS1 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XENN2 ENS1 EN ENS2 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XENN3 ENS2 EN ENS3 VSS sg13_lv_nmos w=0.15u l=10u ng=1
XENN4 ENS3 EN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XENP ENI EN VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 $ sets the threshold near VDD / 2 against the stack
XENXN ENX ENI VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ restores the slow edge of ENI
XENXP ENX ENI VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* Enable buffer
* W/L 0.1 because this is the only device across the supply with EN low (3 nA at ff_hot)
XINV1N ENB ENX VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1
* Turns the headers off quickly, leaks only while enabled
XINV1P ENB ENX VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
* Small load (PB pull-up and TIA switch), leaks only while enabled
XINV2N ENBUF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* W/L 2, off with EN low
XINV2P ENBUF ENB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* Headers
* W/L 120 for 20 mV at 145 uA at ss_cold, at L = 0.5 um where the leakage per ohm is least
XHDRS VDDS ENB VDD VDD sg13_lv_pmos w=60u l=0.5u ng=6
* W/L 20 for 16 mV at 20 uA
XHDRT VDDT ENB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1

* VDDT keeper
* Asleep, the TIA's leakage pulled VDDT down to 0.46 V at ff_hot, and with it the Miller node, so that
* at the next wake X fell with the Miller node as soon as the hold-off let go, and the output PMOS lifted
* OUT 0.26 V before NBT could bias the sink. A PMOS diode of 0.15 / 40 um keeps VDDT near the level
* that X takes when awake. Awake, the header shorts it.
XKEEP1 KEEP1 VDDT VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XKEEP2 KEEP2 VDDT KEEP1 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XKEEP3 KEEP3 VDDT KEEP2 VDD sg13_lv_pmos w=0.15u l=10u ng=1
XKEEP4 VDDT VDDT KEEP3 VDD sg13_lv_pmos w=0.15u l=10u ng=1

* Divider
* Two unit fingers at 1 uA each
XPDIODE DIVIDER PB VDDS VDDS sg13_lv_pmos w=4u l=2u ng=2
* Two L = 10 um devices in series set 2 uA at 0.35 V of overdrive, which holds the corner spread near 40 %
XMID1 DIVIDER DIVIDER STACK VSS sg13_lv_nmos w=0.95u l=10u ng=1
XMID2 STACK DIVIDER VSS VSS sg13_lv_nmos w=0.95u l=10u ng=1
* The diode's gate-drain link opens in power-down. It carries no DC current.
XLINK PB ENB DIVIDER VDD sg13_lv_pmos w=1u l=0.5u ng=1

* NBT line
* A two-finger copy of PB gives 2 uA into a one-finger diode
XNBTCOPY NBT PB VDDS VDDS sg13_lv_pmos w=4u l=2u ng=2
XNBTDIODE NBT NBT VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* Power-down clamps
* PB rests at VSS, not VDD, so every copy of it comes up fully on with VDDS and charges its node
* at once. Held at VDD, PB took 0.15 us to fall after a 2 us sleep at ss_cold, while the quads drew
* from follower nodes still at 0 V and pushed OUT 0.44 V up.
* XPBDOWN is weak, so that PB falls only with VDDS in a sleep of tens of ns. Pulled to VSS at once,
* PB woke every copy fully on with the NMOS mirrors still charged, and OUT fell 90 mV past its final value.
XPBDOWN PB ENB VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ about 0.1 uA
XNBTDOWN NBT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* Wake-up delay
* XCDLY lifts DLY with VDDS at every wake and XDLYR lets it fall, so the window is open while DLY is
* above the inverter's threshold, about 0.9 us at tt. DLY rests at VSS while awake, so no gmin or
* source step can open the window, as it did when the delay charged from VDDS.
* The delay is an RC, because a copy of PB spread it 2.8 to 1 between ss, 85 C and ff, 0 C,
* where the synapses' NMOS mirrors charge only 2 to 1 apart.
XDLYR DLY VSS VSS rppd w=0.5u l=1300u b=0 $ 680 kOhm; with XCDLY it takes the least area for the 1.3 us RC
XCDLY DLY VDDS cap_cmim w=36u l=36u $ 1.9 pF
XDLYRESET DLY ENB VDDS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ shorts XCDLY within 10 ns of EN falling, so the shortest sleep opens the window again
XDLYHOLD DLY HOLDB VDDS VDDS sg13_lv_pmos w=1u l=0.13u ng=1 $ holds DLY at VDDS on a supply ramp until the bias is up
XDLYINVP DLYB DLY VDDS VDDS sg13_lv_pmos w=1.5u l=0.5u ng=1 $ three times XDLYINVN for a threshold near VDDS / 2
XDLYINVN DLYB DLY VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XDLYBUFP DLYH DLYB VDDS VDDS sg13_lv_pmos w=1u l=0.5u ng=1
XDLYBUFN DLYH DLYB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* Supply ramp detector
* XCRAMP lifts BIASLOW with VDD on a supply ramp, and XREADYN pulls it down once NBT carries its
* current, which needs VDDS near 0.9 V. BIASLOW has no DC pull-up, so it rests at VSS on a steady supply.
XCRAMP BIASLOW VDD cap_cmim w=12u l=12u $ 0.2 pF, against about 10 fF on BIASLOW
XREADYN BIASLOW NBT VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 $ a quarter of the NBT diode, 0.5 uA, empties XCRAMP in about 0.3 us
XRAMPDOWN BIASLOW ENB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 $ holds BIASLOW at VSS while EN is low, where it floated to mid-supply at ss_cold and XHOLDP drew 1.6 uA
XHOLDP HOLDB BIASLOW VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1
XHOLDN HOLDB BIASLOW VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1

* Wake window
* WAKE is high from the enable edge until DLY falls through the threshold. These gates run from VDDS,
* so they draw nothing in power-down, where WAKE and WAKEB both rest near 0 V.
XWAKEP1 WAKEB ENBUF VDDS VDDS sg13_lv_pmos w=0.5u l=0.5u ng=1 $ NAND of ENBUF and DLYH, small, as it drives only XBYP and one inverter
XWAKEP2 WAKEB DLYH VDDS VDDS sg13_lv_pmos w=0.5u l=0.5u ng=1
XWAKEN1 WAKEB DLYH WAKESTACK VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XWAKEN2 WAKESTACK ENBUF VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XWAKEINVP WAKE WAKEB VDDS VDDS sg13_lv_pmos w=1u l=0.5u ng=1 $ drives XBYN
XWAKEINVN WAKE WAKEB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

.ends bias
