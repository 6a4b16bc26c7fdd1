* Row fixture: sources and load

.include $ROOT/benches/common_mode.inc

* Reference away from mid-supply, for its tolerance
.param vrefshift=0
* Synapse inputs x and weights w, differential, in volts, around their common modes
.param x0=0 x1=0 x2=0 x3=0 w0=0 w1=0 w2=0 w3=0
* Sine and AC drive on x0
.param xamp=0 xfreq=1k xac=0
* Enable level before its edge, and the edge
.param enstart={vdd} tenable=1

* Supply, reference behind 10 kOhm, enable with a 1 ns edge behind 1 kOhm
vdd vdd 0 {vdd}
vref vref_s 0 {vdd/2 + vrefshift}
rref vref_s vref 10k
ven en_s 0 pwl(0 {enstart} {tenable} {enstart} {tenable+1n} {vdd})
ren en_s en 1k

* Inputs and weights, each through 1 kOhm
vinp0 inp0_s 0 dc {icm+x0/2} ac {xac/2} sin({icm+x0/2} {xamp/2} {xfreq})
vinn0 inn0_s 0 dc {icm-x0/2} ac {xac/2} 180 sin({icm-x0/2} {-xamp/2} {xfreq})
vinp1 inp1_s 0 {icm+x1/2}
vinn1 inn1_s 0 {icm-x1/2}
vinp2 inp2_s 0 {icm+x2/2}
vinn2 inn2_s 0 {icm-x2/2}
vinp3 inp3_s 0 {icm+x3/2}
vinn3 inn3_s 0 {icm-x3/2}
vwp0 wp0_s 0 {wcm+w0/2}
vwn0 wn0_s 0 {wcm-w0/2}
vwp1 wp1_s 0 {wcm+w1/2}
vwn1 wn1_s 0 {wcm-w1/2}
vwp2 wp2_s 0 {wcm+w2/2}
vwn2 wn2_s 0 {wcm-w2/2}
vwp3 wp3_s 0 {wcm+w3/2}
vwn3 wn3_s 0 {wcm-w3/2}
rinp0 inp0_s inp0 1k
rinn0 inn0_s inn0 1k
rinp1 inp1_s inp1 1k
rinn1 inn1_s inn1 1k
rinp2 inp2_s inp2 1k
rinn2 inn2_s inn2 1k
rinp3 inp3_s inp3 1k
rinn3 inn3_s inn3 1k
rwp0 wp0_s wp0 1k
rwn0 wn0_s wn0 1k
rwp1 wp1_s wp1 1k
rwn1 wn1_s wn1 1k
rwp2 wp2_s wp2 1k
rwn2 wn2_s wn2 1k
rwp3 wp3_s wp3 1k
rwn3 wn3_s wn3 1k

* Next stage: 2 pF to ground and 100 kOhm to the reference
cload out 0 2p
rload out vref 100k
