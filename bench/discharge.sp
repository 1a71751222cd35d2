* Lowtide core restart after a slow fall to 0 V

.include ../ip/lowtide.spice

.param vdd=1.8
.param tramp=20u
.param tdrop=300u
.param tfall=1m
.param tlow=200u
.param trestart={tdrop + tfall + tlow}
.param tstop={trestart + tramp*min(1, 1.62/vdd) + 0.7m}

* Supply through its source resistance
* The slow fall lets nbias decay with the core before C1 drives the kick node below ground.
vsup vsup_src 0 pwl(0 0 {tramp} {vdd} {tdrop} {vdd} {tdrop + tfall} 0 {trestart} 0 {trestart + tramp} {vdd})
rsup vsup_src vdd 10
vstart vdd vdd_start 0
vstartgnd vss_start 0 0

* Restart time as a node, for the time shift below
vrestart restart 0 {trestart}

* Logic outputs at their reset levels, code 10000
rcal cal 0 5k
rtrim4 vdd trim4 5k
rtrim3 trim3 0 5k
rtrim2 trim2 0 5k
rtrim1 trim1 0 5k
rtrim0 trim0 0 5k

* Analog circuit
Xlt vdd 0 vdd_start vss_start vref cal trim0 trim1 trim2 trim3 trim4 cmp core_ok lowtide

* Next stage on vref, and the logic inputs
XCL vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XML 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ccmp cmp 0 5f
cok core_ok 0 5f

* Thermal voltage times ln 8, the expected drop across R1
bptat ptat 0 v=8.617333e-5*(temper+273.15)*ln(8)

.tran 0.2u {tstop} 0 2u

* Shift the time scale to the restart, so that measure.py counts from the second ramp
.control
save vref ptat restart xlt.vb xlt.xcore.qe
run
let since = time - v(restart)
let icore = (v(xlt.vb) - v(xlt.xcore.qe))/v(ptat)
let level = v(vref)
setscale since
wrdata discharge.txt icore level
.endc

.end
