Session driver check: a deck with no save list
v1 in 0 dc 1
r1 in out 10k
c1 out 0 100p
.tran 10n 5u
.control
set num_threads=1
.endc
.end
