Session driver check: RC of 1 us charged from an altered source
v1 in 0 dc 1
r1 in out 10k
c1 out 0 100p
.ic v(out)=0
.tran 10n 5u uic
.save v(out) v(in)
.control
set num_threads=1
.endc
.end
