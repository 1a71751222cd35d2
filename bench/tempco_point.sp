* Lowtide settled point with the trim code held

.param vdd=1.8
.param code=16
.param vstart=0

* Supply ramped in 20 us through its source resistance
* A cold start (vstart = 0) powers up from zero, because at 0 C the DC solver fell into the latched
* state from the five-node seeds of the operating-point benches, while the start-up circuit reaches the
* working point. A point next to one already settled starts at full supply (vstart = vdd) from an
* operating point seeded with that point's nodes, and is settled after 100 us instead of 450 us.
vsup vsup_src 0 pwl(0 {vstart} 20u {vdd})
rsup vsup_src vdd 10
vstart vdd vdd_start 0
vstartgnd vss_start 0 0

* Logic outputs holding the calibrated code
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vcal cal 0 0
vtrim4 trim4 0 pwl(0 {vstart*bit4} 20u {vdd*bit4})
vtrim3 trim3 0 pwl(0 {vstart*bit3} 20u {vdd*bit3})
vtrim2 trim2 0 pwl(0 {vstart*bit2} 20u {vdd*bit2})
vtrim1 trim1 0 pwl(0 {vstart*bit1} 20u {vdd*bit1})
vtrim0 trim0 0 pwl(0 {vstart*bit0} 20u {vdd*bit0})

* Analog circuit
Xlt vdd 0 vdd_start vss_start vref cal trim0 trim1 trim2 trim3 trim4 cmp core_ok lowtide

* Next stage on vref, and the logic inputs
XCL vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XML 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ccmp cmp 0 5f
cok core_ok 0 5f

* Thermal voltage times ln 8, the expected drop across R1
bptat ptat 0 v=8.617333e-5*(temper+273.15)*ln(8)

* Keep the step at 1 us
* With 2 us the 1.4 V point at typical jumped into a false state with the Rz chain near -815 kV, where
* the kit's res_xhigh_po model turns negative, and the core stayed off.
.tran 0.2u 500u 0 1u

.control
save vref ptat xlt.va xlt.vb xlt.itn xlt.xcore.qe vdd xlt.xamp.rd32 xlt.vbe xlt.vg xlt.itp xlt.aout xlt.nbias xlt.xamp.cs xlt.xcore.p1a1 xlt.xcore.p1a2 xlt.xcore.p1a3 xlt.xcore.p1a4 xlt.xcore.p1a5 xlt.xcore.p1a6 xlt.xcore.p1a7 xlt.xcore.p1a8 xlt.xcore.p1a9 xlt.xcore.p1b1 xlt.xcore.p1b2 xlt.xcore.p1b3 xlt.xcore.p1b4 xlt.xcore.p1b5 xlt.xcore.p1b6 xlt.xcore.p1b7 xlt.xcore.p1b8 xlt.xcore.p1b9 xlt.xcore.p2a1 xlt.xcore.p2a2 xlt.xcore.p2a3 xlt.xcore.p2a4 xlt.xcore.p2a5 xlt.xcore.p2a6 xlt.xcore.p2a7 xlt.xcore.p2a8 xlt.xcore.p2a9 xlt.xcore.p2b1 xlt.xcore.p2b2 xlt.xcore.p2b3 xlt.xcore.p2b4 xlt.xcore.p2b5 xlt.xcore.p2b6 xlt.xcore.p2b7 xlt.xcore.p2b8 xlt.xcore.p2b9 xlt.xcore.p3a1 xlt.xcore.p3a2 xlt.xcore.p3a3 xlt.xcore.p3a4 xlt.xcore.p3a5 xlt.xcore.p3a6 xlt.xcore.p3a7 xlt.xcore.p3a8 xlt.xcore.p3a9 xlt.xcore.p3b1 xlt.xcore.p3b2 xlt.xcore.p3b3 xlt.xcore.p3b4 xlt.xcore.p3b5 xlt.xcore.p3b6 xlt.xcore.p3b7 xlt.xcore.p3b8 xlt.xcore.p3b9
run
let ratio = (v(xlt.vb) - v(xlt.xcore.qe)) / v(ptat)
meas tran vref_op_v avg v(vref) from=450u to=500u
meas tran icore_ratio avg ratio from=450u to=500u
let vin = v(xlt.vb) - v(xlt.va)
meas tran vin_op_v avg vin from=450u to=500u

* Bias leg current against the core current
* RD is 32 strips and R1 four of the same strip, so the ratio of the currents is the ratio of the drops over 8.
let bias = (v(vdd) - v(xlt.xamp.rd32)) / (v(xlt.vb) - v(xlt.xcore.qe)) / 8
meas tran ibias_ratio avg bias from=450u to=500u

* Output leg current against the core current
* R2 is 40.5 strips and R1 four, so the ratio of the currents is the ratio of the drops times 4 / 40.5.
let output = (v(vref) - v(xlt.vbe)) / (v(xlt.vb) - v(xlt.xcore.qe)) * 4 / 40.5
meas tran output_ratio avg output from=450u to=500u

* Print the nodes that seed the next point
meas tran seed_vg avg v(xlt.vg) from=450u to=500u
meas tran seed_va avg v(xlt.va) from=450u to=500u
meas tran seed_vb avg v(xlt.vb) from=450u to=500u
meas tran seed_vref avg v(vref) from=450u to=500u
meas tran seed_nbias avg v(xlt.nbias) from=450u to=500u
meas tran seed_itn avg v(xlt.itn) from=450u to=500u
meas tran seed_itp avg v(xlt.itp) from=450u to=500u
meas tran seed_aout avg v(xlt.aout) from=450u to=500u
meas tran seed_cs avg v(xlt.xamp.cs) from=450u to=500u

* Write the watched nodes for the rail guard
set wr_singlescale
wrdata rails.txt v(vdd) v(vref) v(xlt.vg) v(xlt.itp) v(xlt.aout) v(xlt.nbias) v(xlt.xamp.cs) v(xlt.xcore.p1a1) v(xlt.xcore.p1a2) v(xlt.xcore.p1a3) v(xlt.xcore.p1a4) v(xlt.xcore.p1a5) v(xlt.xcore.p1a6) v(xlt.xcore.p1a7) v(xlt.xcore.p1a8) v(xlt.xcore.p1a9) v(xlt.xcore.p1b1) v(xlt.xcore.p1b2) v(xlt.xcore.p1b3) v(xlt.xcore.p1b4) v(xlt.xcore.p1b5) v(xlt.xcore.p1b6) v(xlt.xcore.p1b7) v(xlt.xcore.p1b8) v(xlt.xcore.p1b9) v(xlt.xcore.p2a1) v(xlt.xcore.p2a2) v(xlt.xcore.p2a3) v(xlt.xcore.p2a4) v(xlt.xcore.p2a5) v(xlt.xcore.p2a6) v(xlt.xcore.p2a7) v(xlt.xcore.p2a8) v(xlt.xcore.p2a9) v(xlt.xcore.p2b1) v(xlt.xcore.p2b2) v(xlt.xcore.p2b3) v(xlt.xcore.p2b4) v(xlt.xcore.p2b5) v(xlt.xcore.p2b6) v(xlt.xcore.p2b7) v(xlt.xcore.p2b8) v(xlt.xcore.p2b9) v(xlt.xcore.p3a1) v(xlt.xcore.p3a2) v(xlt.xcore.p3a3) v(xlt.xcore.p3a4) v(xlt.xcore.p3a5) v(xlt.xcore.p3a6) v(xlt.xcore.p3a7) v(xlt.xcore.p3a8) v(xlt.xcore.p3a9) v(xlt.xcore.p3b1) v(xlt.xcore.p3b2) v(xlt.xcore.p3b3) v(xlt.xcore.p3b4) v(xlt.xcore.p3b5) v(xlt.xcore.p3b6) v(xlt.xcore.p3b7) v(xlt.xcore.p3b8) v(xlt.xcore.p3b9)
.endc

.end
