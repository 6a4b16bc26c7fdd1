* mimquad synapse row

.include synapse.spice
.include bias.spice
.include tia.spice

.subckt mimquad VDD VSS EN INP0 INN0 WP0 WN0 INP1 INN1 WP1 WN1 INP2 INN2 WP2 WN2 INP3 INN3 WP3 WN3 VREF OUT
XBIAS VDD VSS EN VDDS VDDT PB NB NBT ENBUF ENB bias

XSYN0 VDDS VSS INP0 INN0 WP0 WN0 PB NB SUM synapse
XSYN1 VDDS VSS INP1 INN1 WP1 WN1 PB NB SUM synapse
XSYN2 VDDS VSS INP2 INN2 WP2 WN2 PB NB SUM synapse
XSYN3 VDDS VSS INP3 INN3 WP3 WN3 PB NB SUM synapse

XTIA VDD VDDT VSS VREF SUM OUT NBT ENBUF ENB tia

* Estimated wire loads of the lines that cross the row, about 120 um each
XCVDDS VDDS VSS cparasitic c=20f
XCPB PB VSS cparasitic c=20f
XCNB NB VSS cparasitic c=20f
XCSUM SUM VSS cparasitic c=20f

* Estimated wire loads from the bias to the TIA, about 60 um each
XCNBT NBT VSS cparasitic c=10f
XCVDDT VDDT VSS cparasitic c=10f
XCENBUF ENBUF VSS cparasitic c=10f
XCENB ENB VSS cparasitic c=10f
.ends mimquad
