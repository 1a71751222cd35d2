* Two-pole loop with a known return ratio
.param gm=1e-4 r1=1e5 c1=1e-9 r2=1e4 c2=1e-9 r3=2e4 ai=1
g1 x 0 y 0 {gm}
r1 x 0 {r1}
c1 x 0 {c1}
e1 b 0 x 0 1
r2 b a {r2}
c2 a 0 {c2}
vi y a dc 0 ac 1
ii 0 a dc 0 ac 0
r3 y 0 {r3}
.control
set wr_singlescale
ac dec 40 1 1e8
wrdata voltage.txt v(a) i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 40 1 1e8
wrdata current.txt v(a) i(vi)
.endc
.end
