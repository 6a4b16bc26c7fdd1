* One-synapse fixture: the bias, synapse 0 of the array and the TIA of the row

.include $ROOT/benches/common_mode.inc
.param vrefshift=0 x0=0 w0=0 enstart={vdd} tenable=1

* Supply, reference behind 10 kOhm, enable with a 1 ns edge behind 1 kOhm
vdd vdd 0 {vdd}
vref vref_s 0 {vdd/2 + vrefshift}
rref vref_s vref 10k
ven en_s 0 pwl(0 {enstart} {tenable} {enstart} {tenable+1n} {vdd})
ren en_s en 1k

* Input and weight, each through 1 kOhm
vinp0 inp0_s 0 dc {icm+x0/2} ac 1
vinn0 inn0_s 0 {icm-x0/2}
vwp0 wp0_s 0 {wcm+w0/2}
vwn0 wn0_s 0 {wcm-w0/2}
rinp0 inp0_s inp0 1k
rinn0 inn0_s inn0 1k
rwp0 wp0_s wp0 1k
rwn0 wn0_s wn0 1k

* Idle synapses at zero input and weight, each pin through 1 kOhm from shared sources
vidlein idlein_s 0 {icm}
vidleweight idleweight_s 0 {wcm}
rinp1 idlein_s inp1 1k
rinn1 idlein_s inn1 1k
rinp2 idlein_s inp2 1k
rinn2 idlein_s inn2 1k
rinp3 idlein_s inp3 1k
rinn3 idlein_s inn3 1k
rwp1 idleweight_s wp1 1k
rwn1 idleweight_s wn1 1k
rwp2 idleweight_s wp2 1k
rwn2 idleweight_s wn2 1k
rwp3 idleweight_s wp3 1k
rwn3 idleweight_s wn3 1k

* Next stage: 2 pF to ground and 100 kOhm to the reference
cload out 0 2p
rload out vref 100k

* Synapse 0 feeds SUM through a sense source; the idle synapses feed the reference node, so their
* currents stay out of RT
vsense0 sum iout0 0
xbias vdd 0 en vdds vddt pb nbt enbuf enb wake wakeb bias
xarray vdds 0 pb inp0 inn0 wp0 wn0 iout0 inp1 inn1 wp1 wn1 vref
+ inp2 inn2 wp2 wn2 vref inp3 inn3 wp3 wn3 vref synapse_array
xtia vdd vddt 0 vref sum out nbt enbuf enb wake wakeb tia

* Estimated wire loads as in the row
.include $ROOT/benches/wires.inc
