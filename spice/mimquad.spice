* mimquad synapse row

.include synapse_array.spice
.include bias.spice
.include tia.spice

.subckt mimquad VDD VSS EN INP0 INN0 WP0 WN0 INP1 INN1 WP1 WN1 INP2 INN2 WP2 WN2 INP3 INN3 WP3 WN3 VREF OUT
XBIAS VDD VSS EN VDDS VDDT PB NBT ENBUF ENB WAKE WAKEB bias

* The four synapse outputs join on SUM here, at the TIA
XARRAY VDDS VSS PB INP0 INN0 WP0 WN0 SUM INP1 INN1 WP1 WN1 SUM
+ INP2 INN2 WP2 WN2 SUM INP3 INN3 WP3 WN3 SUM synapse_array

XTIA VDD VDDT VSS VREF SUM OUT NBT ENBUF ENB WAKE WAKEB tia

* Estimated wire loads of SUM along the row, and from the bias to the TIA, about 60 um each
XCSUM SUM VSS cparasitic c=20f
XCNBT NBT VSS cparasitic c=10f
XCVDDT VDDT VSS cparasitic c=10f
XCENBUF ENBUF VSS cparasitic c=10f
XCENB ENB VSS cparasitic c=10f
XCWAKE WAKE VSS cparasitic c=10f
XCWAKEB WAKEB VSS cparasitic c=10f
.ends mimquad
