RC low pass for noise and AC
* 100 kOhm and 318.31 pF put the pole at 5 kHz.
vs in 0 dc 0 ac 1
r1 in out 100k
c1 out 0 318.31p

.control
ac dec 10 1 1meg
write ac.raw v(out)
set filetype=ascii
write ac_ascii.raw v(out)
set filetype=binary

* sweep past 20 kHz because the decade grid stops below its end value
noise v(out) vs dec 20 1 100k
setplot noise1
write noise.raw all
set appendwrite
setplot noise2
write noise.raw all
echo rt = 100000
.endc
.end
