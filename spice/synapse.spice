* Synapse

.include lvshift.spice
.include wfollow.spice
.include core.spice
.include subtractor.spice

.subckt synapse VDDS VSS INP INN WP WN PB NB IOUT
XSHIFT VDDS VSS INP INN GP GN PB lvshift
XFOLLOW VDDS VSS WP WN SP SN NB wfollow
XQUAD GP GN SP SN OP ON VSS core
XSUB VDDS VSS OP ON IOUT subtractor

* Estimated wire loads, about 30 um of Metal1 each
XCGP GP VSS cparasitic c=5f
XCGN GN VSS cparasitic c=5f
XCSP SP VSS cparasitic c=5f
XCSN SN VSS cparasitic c=5f
XCOP OP VSS cparasitic c=5f
XCON ON VSS cparasitic c=5f
.ends synapse
