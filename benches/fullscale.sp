* Full scale of one synapse at the four quadrant corners

.include $ROOT/spice/mimquad.spice
.include $ROOT/benches/row.inc

.control
* Product current of synapse 0 is what its subtractor draws from SUM
let i_out = vector(4)

* Run the quadrants (+,+) (+,-) (-,+) (-,-)
alterparam x0=0.1
alterparam w0=0.1
reset
op
let i_out[0] = @n.xrow.xsyn0.xsub.xmoa.nsg13_lv_nmos[ids] - @n.xrow.xsyn0.xsub.xmpo.nsg13_lv_pmos[ids]
alterparam w0=-0.1
reset
op
let i_out[1] = @n.xrow.xsyn0.xsub.xmoa.nsg13_lv_nmos[ids] - @n.xrow.xsyn0.xsub.xmpo.nsg13_lv_pmos[ids]
alterparam x0=-0.1
alterparam w0=0.1
reset
op
let i_out[2] = @n.xrow.xsyn0.xsub.xmoa.nsg13_lv_nmos[ids] - @n.xrow.xsyn0.xsub.xmpo.nsg13_lv_pmos[ids]
alterparam w0=-0.1
reset
op
let i_out[3] = @n.xrow.xsyn0.xsub.xmoa.nsg13_lv_nmos[ids] - @n.xrow.xsyn0.xsub.xmpo.nsg13_lv_pmos[ids]
print i_out
write fullscale.raw i_out
.endc
.end
