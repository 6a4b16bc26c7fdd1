RC with an AC line that lacks its stop frequency
* ngspice-45 warns that it assumes default parameters and runs anyway.
vs in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
ac dec 10 1
print v(out)[0]
.endc
.end
