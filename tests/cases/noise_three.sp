RC low pass noise at three resistances
* 100k, 400k and 25k against 318.31 pF, written to one file in that order
* as three spectra, each followed by its integrated noise.
vs in 0 dc 0 ac 1
r1 in out 100k
c1 out 0 318.31p

.control
set num_threads=1

* write the first run, then append the others
noise v(out) vs dec 20 1 100k
setplot noise1
write noise.raw all
set appendwrite
setplot noise2
write noise.raw all

alter r1 400k
noise v(out) vs dec 20 1 100k
setplot noise3
write noise.raw all
setplot noise4
write noise.raw all

alter r1 25k
noise v(out) vs dec 20 1 100k
setplot noise5
write noise.raw all
setplot noise6
write noise.raw all
echo rt = 100000
.endc
.end
