Session driver check: RC of 100 ps on a PWL source whose levels are altered at stops
v1 in 0 pwl(0 0 10n 0 10.1n 0 20n 0 20.1n 0)
r1 in out 50
c1 out 0 2p
.save v(out) v(in)
.tran 10n 5u
.control
set num_threads=1
.endc
.end
