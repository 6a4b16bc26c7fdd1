* Synapse

.include lvshift.spice
.include wfollow.spice
.include core.spice
.include subtractor.spice

.subckt synapse VDDS VSS INP INN WP WN PB IOUT
XSHIFT VDDS VSS INP INN GP GN PB lvshift
XFOLLOW VDDS VSS WP WN SP SN PB wfollow
XQUAD GP GN SP SN OP ON VSS core
XSUB VDDS VSS OP ON IOUT subtractor
.ends synapse
