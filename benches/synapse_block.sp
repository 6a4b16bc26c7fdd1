* Synapse block: DC transfer with stand-ins for the bias and the TIA

.include $ROOT/spice/synapse.spice

.param xin=0 win=0
vdd vdds 0 {vdd}

* Stand-in for the bias line: a unit-finger diode fed by an ideal current
ipb pb 0 2u
xpb pb pb vdds vdds sg13_lv_pmos w=4u l=2u ng=2

* Inputs and weights through 1 kOhm
vinp inp_s 0 {0.3 + xin/2}
vinn inn_s 0 {0.3 - xin/2}
vwp wp_s 0 {0.8 + win/2}
vwn wn_s 0 {0.8 - win/2}
rinp inp_s inp 1k
rinn inn_s inn 1k
rwp wp_s wp 1k
rwn wn_s wn 1k

* Summing node held at the TIA's virtual ground
vsum sum 0 {vdd/2}

xdut vdds 0 inp inn wp wn pb sum synapse

.control
op
let iout = -i(vsum)
print iout
print v(xdut.gp) v(xdut.gn) v(xdut.sp) v(xdut.sn) v(xdut.op) v(xdut.on)
print @n.xdut.xquad.xm1.nsg13_lv_nmos[ids] @n.xdut.xfollow.xfollowp.xmf4.nsg13_lv_nmos[ids] @n.xdut.xfollow.xshuntp.xms.nsg13_lv_nmos[ids]
alterparam xin=0.1
alterparam win=0.1
reset
op
let ipp = -i(vsum)
print ipp
alterparam xin=-0.1
reset
op
let inp = -i(vsum)
print inp
alterparam win=-0.1
reset
op
let inn = -i(vsum)
print inn
alterparam xin=0.1
reset
op
let ipn = -i(vsum)
print ipn
.endc
.end
