* Lowtide recovery from the latched high-current state

.include ../ip/lowtide.spice

.param vdd=1.8
.param tstop=1m

* Supply already up
vsup vsup_src 0 {vdd}
rsup vsup_src vdd 10
vstart vdd vdd_start 0
vstartgnd vss_start 0 0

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

* Mirror gates held near ground at the start
* The operating point is solved with vg at 0.05 V, which is the core at several microamperes, and
* the transient then lets it go.
.ic v(xlt.vg)=0.05

.tran 0.2u {tstop} 0 2u

.control
save vref ptat xlt.vb xlt.xcore.qe
run
wrdata latch.txt (v(xlt.vb)-v(xlt.xcore.qe))/v(ptat) v(vref)
.endc

.end
