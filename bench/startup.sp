* Lowtide core start-up with the logic held in reset

.include ../ip/lowtide.spice

.param vdd=1.8
.param tramp=20u
.param cstart=0
.param tstop={tramp*min(1, 1.62/vdd) + 0.7m}

* Supply through its source resistance
vsup vsup_src 0 pwl(0 0 {tramp} {vdd})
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

* Start-up capacitor at its initial charge
.ic v(xlt.xstart.kick)={-cstart*vdd}

.tran 0.2u {tstop} 0 2u

.control
save vref ptat xlt.vb xlt.xcore.qe xlt.vg xlt.itp xlt.aout xlt.nbias xlt.xamp.cs xlt.xcore.p1a1 xlt.xcore.p1a2 xlt.xcore.p1a3 xlt.xcore.p1a4 xlt.xcore.p1a5 xlt.xcore.p1a6 xlt.xcore.p1a7 xlt.xcore.p1a8 xlt.xcore.p1a9 xlt.xcore.p1b1 xlt.xcore.p1b2 xlt.xcore.p1b3 xlt.xcore.p1b4 xlt.xcore.p1b5 xlt.xcore.p1b6 xlt.xcore.p1b7 xlt.xcore.p1b8 xlt.xcore.p1b9 xlt.xcore.p2a1 xlt.xcore.p2a2 xlt.xcore.p2a3 xlt.xcore.p2a4 xlt.xcore.p2a5 xlt.xcore.p2a6 xlt.xcore.p2a7 xlt.xcore.p2a8 xlt.xcore.p2a9 xlt.xcore.p2b1 xlt.xcore.p2b2 xlt.xcore.p2b3 xlt.xcore.p2b4 xlt.xcore.p2b5 xlt.xcore.p2b6 xlt.xcore.p2b7 xlt.xcore.p2b8 xlt.xcore.p2b9 xlt.xcore.p3a1 xlt.xcore.p3a2 xlt.xcore.p3a3 xlt.xcore.p3a4 xlt.xcore.p3a5 xlt.xcore.p3a6 xlt.xcore.p3a7 xlt.xcore.p3a8 xlt.xcore.p3a9 xlt.xcore.p3b1 xlt.xcore.p3b2 xlt.xcore.p3b3 xlt.xcore.p3b4 xlt.xcore.p3b5 xlt.xcore.p3b6 xlt.xcore.p3b7 xlt.xcore.p3b8 xlt.xcore.p3b9 vdd
run
wrdata startup.txt (v(xlt.vb)-v(xlt.xcore.qe))/v(ptat) v(vref)

* Write the watched nodes for the rail guard
set wr_singlescale
wrdata rails.txt v(vdd) v(xlt.vg) v(xlt.itp) v(xlt.aout) v(xlt.nbias) v(vref) v(xlt.xamp.cs) v(xlt.xcore.p1a1) v(xlt.xcore.p1a2) v(xlt.xcore.p1a3) v(xlt.xcore.p1a4) v(xlt.xcore.p1a5) v(xlt.xcore.p1a6) v(xlt.xcore.p1a7) v(xlt.xcore.p1a8) v(xlt.xcore.p1a9) v(xlt.xcore.p1b1) v(xlt.xcore.p1b2) v(xlt.xcore.p1b3) v(xlt.xcore.p1b4) v(xlt.xcore.p1b5) v(xlt.xcore.p1b6) v(xlt.xcore.p1b7) v(xlt.xcore.p1b8) v(xlt.xcore.p1b9) v(xlt.xcore.p2a1) v(xlt.xcore.p2a2) v(xlt.xcore.p2a3) v(xlt.xcore.p2a4) v(xlt.xcore.p2a5) v(xlt.xcore.p2a6) v(xlt.xcore.p2a7) v(xlt.xcore.p2a8) v(xlt.xcore.p2a9) v(xlt.xcore.p2b1) v(xlt.xcore.p2b2) v(xlt.xcore.p2b3) v(xlt.xcore.p2b4) v(xlt.xcore.p2b5) v(xlt.xcore.p2b6) v(xlt.xcore.p2b7) v(xlt.xcore.p2b8) v(xlt.xcore.p2b9) v(xlt.xcore.p3a1) v(xlt.xcore.p3a2) v(xlt.xcore.p3a3) v(xlt.xcore.p3a4) v(xlt.xcore.p3a5) v(xlt.xcore.p3a6) v(xlt.xcore.p3a7) v(xlt.xcore.p3a8) v(xlt.xcore.p3a9) v(xlt.xcore.p3b1) v(xlt.xcore.p3b2) v(xlt.xcore.p3b3) v(xlt.xcore.p3b4) v(xlt.xcore.p3b5) v(xlt.xcore.p3b6) v(xlt.xcore.p3b7) v(xlt.xcore.p3b8) v(xlt.xcore.p3b9)
.endc

.end
