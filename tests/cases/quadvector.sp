Four DC points gathered into one vector
* One vector of four values in the constants plot, as a bench writes it
* with let and vector(4). The worst error is 4 % in the first point,
* where quadrants.sp has it in the last.
.param vset=1.04
vx a 0 dc {vset}
rload a 0 1meg

.control
let i_out = vector(4)
alterparam vset=1.04
reset
op
let i_out[0] = -i(vx)
alterparam vset=-1.01
reset
op
let i_out[1] = -i(vx)
alterparam vset=-0.97
reset
op
let i_out[2] = -i(vx)
alterparam vset=1.02
reset
op
let i_out[3] = -i(vx)
write fullscale.raw i_out
.endc
.end
