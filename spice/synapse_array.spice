* Four-synapse array

.include synapse.spice

.subckt synapse_array VDDS VSS PB INP0 INN0 WP0 WN0 IOUT0 INP1 INN1 WP1 WN1 IOUT1
+ INP2 INN2 WP2 WN2 IOUT2 INP3 INN3 WP3 WN3 IOUT3
XSYN0 VDDS VSS INP0 INN0 WP0 WN0 PB IOUT0 synapse
XSYN1 VDDS VSS INP1 INN1 WP1 WN1 PB IOUT1 synapse
XSYN2 VDDS VSS INP2 INN2 WP2 WN2 PB IOUT2 synapse
XSYN3 VDDS VSS INP3 INN3 WP3 WN3 PB IOUT3 synapse
.ends synapse_array
