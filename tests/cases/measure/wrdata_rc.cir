wrdata layout check on an RC step
v1 a 0 pwl(0 0 1u 1)
r1 a b 1k
c1 b 0 1n

.control
set num_threads=1
tran 10n 2u
wrdata paired.txt v(a) v(b) i(v1)
set wr_singlescale
wrdata single.txt v(a) v(b) i(v1)
set wr_vecnames
wrdata named.txt v(a) v(b) i(v1)
.endc
.end
