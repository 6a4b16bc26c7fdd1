Four DC points through 1 MOhm
* Currents of 1.02, -0.97, -1.01 and 1.04 uA, so the worst error is 4 %.
vx a 0 dc 1.02
rload a 0 1meg

.control
op
let i_out = -i(vx)
write fullscale.raw i_out
set appendwrite
alter vx dc=-0.97
op
let i_out = -i(vx)
write fullscale.raw i_out
alter vx dc=-1.01
op
let i_out = -i(vx)
write fullscale.raw i_out
alter vx dc=1.04
op
let i_out = -i(vx)
write fullscale.raw i_out
.endc
.end
