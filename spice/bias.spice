* Bias and power-down block

.subckt bias VDD VSS EN VDDS VDDT PB NBT ENBUF ENB WAKE WAKEB

* Enable buffer
* W/L 0.1 because this is the only device across the supply with EN low (3 nA at ff_hot)
XINV1N ENB EN VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1
* Turns the headers off quickly, leaks only while enabled
XINV1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1
* Small load (PB pull-up and TIA switch), leaks only while enabled
XINV2N ENBUF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* W/L 2, off with EN low
XINV2P ENBUF ENB VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1

* Headers
* W/L 120 for 20 mV at 145 uA at ss_cold, at L = 0.5 um where the leakage per ohm is least
XHDRS VDDS ENB VDD VDD sg13_lv_pmos w=60u l=0.5u ng=6
* W/L 20 for 16 mV at 20 uA
XHDRT VDDT ENB VDD VDD sg13_lv_pmos w=10u l=0.5u ng=1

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
XPBDOWN PB ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 $ carries only leakage, like XNBTDOWN
XNBTDOWN NBT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* Wake-up delay
* DLY crosses VDDS / 2 0.85 us after the enable edge at tt and 0.7 to 1.05 us over the corners.
* The delay is an RC, because a copy of PB spread it 2.8 to 1 between ss, 85 C and ff, 0 C,
* where the synapses' NMOS mirrors charge only 2 to 1 apart.
XDLYR VDDS DLY VSS rppd w=0.5u l=1300u b=0 $ 680 kOhm; with XCDLY it takes the least area for the 1.3 us RC
XCDLY DLY VSS cap_cmim w=36u l=36u $ 1.9 pF
XDLYRESET DLY ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ empties XCDLY within 0.1 us; smallest, as its gate leaks from ENB in power-down
XDLYINVP DLYB DLY VDDS VDDS sg13_lv_pmos w=1.5u l=0.5u ng=1 $ three times XDLYINVN for a threshold near VDDS / 2
XDLYINVN DLYB DLY VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

* Wake window
* WAKE is high from the enable edge until DLY trips. These gates run from VDDS, so they draw nothing
* in power-down, where WAKE and WAKEB both rest near 0 V.
XWAKEP1 WAKEB ENBUF VDDS VDDS sg13_lv_pmos w=0.5u l=0.5u ng=1 $ NAND of ENBUF and DLYB, small, as it drives only XBYP and one inverter
XWAKEP2 WAKEB DLYB VDDS VDDS sg13_lv_pmos w=0.5u l=0.5u ng=1
XWAKEN1 WAKEB DLYB WAKESTACK VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XWAKEN2 WAKESTACK ENBUF VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1
XWAKEINVP WAKE WAKEB VDDS VDDS sg13_lv_pmos w=1u l=0.5u ng=1 $ drives XBYN and XSWW
XWAKEINVN WAKE WAKEB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

.ends bias
