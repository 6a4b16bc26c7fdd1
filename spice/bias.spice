* Bias and power-down block

.subckt bias VDD VSS EN VDDS VDDT PB NBT ENBUF ENB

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
* The diode's gate-drain link opens in power-down, so the PB pull-up meets an off PMOS and not the divider.
* It carries no DC current and its n-well goes to VDD because PB does.
XLINK PB ENB DIVIDER VDD sg13_lv_pmos w=1u l=0.5u ng=1

* NBT line
* A two-finger copy of PB gives 2 uA into a one-finger diode
XNBTCOPY NBT PB VDDS VDDS sg13_lv_pmos w=4u l=2u ng=2
XNBTDIODE NBT NBT VSS VSS sg13_lv_nmos w=2u l=2u ng=1

* Power-down clamps
* Sized to hold PB within 80 mV of VDD while the wells on VDDS ramp up and lift it
XPBUP PB ENBUF VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* Carry only leakage
XNBTDOWN NBT ENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1

.ends bias
