Session driver check: RC driven by a 100 MHz sine
v1 in 0 sin(0 1 100meg)
r1 in out 1k
c1 out 0 1p
.save v(out)
.tran 1n 100n
.control
set num_threads=1
.endc
.end
