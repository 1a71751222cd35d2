* Lowtide supply rejection

.include ../ip/lowtide.spice

.param vdd=1.8

* Supply with its ripple
vsup vdd 0 dc {vdd} ac 1
vstart vdd vdd_start 0
vstartgnd vss_start 0 0

* Logic outputs at the held code, through the cell drive resistance
* The outputs swing to the supply, so a set bit carries the supply's ripple.
.param code=16
btrim4 trim4_src 0 v=v(vdd)*({floor(code/16)})
btrim3 trim3_src 0 v=v(vdd)*({floor(code/8)-2*floor(code/16)})
btrim2 trim2_src 0 v=v(vdd)*({floor(code/4)-2*floor(code/8)})
btrim1 trim1_src 0 v=v(vdd)*({floor(code/2)-2*floor(code/4)})
btrim0 trim0_src 0 v=v(vdd)*({code-2*floor(code/2)})
rtrim4 trim4_src trim4 5k
rtrim3 trim3_src trim3 5k
rtrim2 trim2_src trim2 5k
rtrim1 trim1_src trim1 5k
rtrim0 trim0_src trim0 5k
rcal cal 0 5k

* Analog circuit
Xlt vdd 0 vdd_start vss_start vref cal trim0 trim1 trim2 trim3 trim4 cmp core_ok lowtide

* Next stage on vref, and the logic inputs
XCL vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XML 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ccmp cmp 0 5f
cok core_ok 0 5f

* Thermal voltage times ln 8, the expected drop across R1
bptat ptat 0 v=8.617333e-5*(temper+273.15)*ln(8)

* Tighten the tolerances
* The default reltol leaves up to 1 mV of error in vref, a third of the line limit.
.options reltol=1e-6 vntol=1e-9

* Seed the working point
.nodeset v(xlt.vg)={vdd-1.15} v(xlt.va)=0.64 v(xlt.vb)=0.64 v(vref)=1.22 v(xlt.nbias)=0.5 v(xlt.itn)={vdd-1.1} v(xlt.itp)={vdd-1.1} v(xlt.aout)={vdd-1.15}

* Seed the inner nodes of the mirror stacks
* Without them the solver found a false state at sf and 0 C, with vref at 0.96 V.
.nodeset v(xlt.xcore.p1a1)={vdd-0.012} v(xlt.xcore.p1a2)={vdd-0.024} v(xlt.xcore.p1a3)={vdd-0.036} v(xlt.xcore.p1a4)={vdd-0.048} v(xlt.xcore.p1a5)={vdd-0.060} v(xlt.xcore.p1a6)={vdd-0.072}
.nodeset v(xlt.xcore.p1a7)={vdd-0.084} v(xlt.xcore.p1a8)={vdd-0.096} v(xlt.xcore.p1a9)={vdd-0.108} v(xlt.xcore.p1b1)={vdd-0.012} v(xlt.xcore.p1b2)={vdd-0.024} v(xlt.xcore.p1b3)={vdd-0.036}
.nodeset v(xlt.xcore.p1b4)={vdd-0.048} v(xlt.xcore.p1b5)={vdd-0.060} v(xlt.xcore.p1b6)={vdd-0.072} v(xlt.xcore.p1b7)={vdd-0.084} v(xlt.xcore.p1b8)={vdd-0.096} v(xlt.xcore.p1b9)={vdd-0.108}
.nodeset v(xlt.xcore.p2a1)={vdd-0.012} v(xlt.xcore.p2a2)={vdd-0.024} v(xlt.xcore.p2a3)={vdd-0.036} v(xlt.xcore.p2a4)={vdd-0.048} v(xlt.xcore.p2a5)={vdd-0.060} v(xlt.xcore.p2a6)={vdd-0.072}
.nodeset v(xlt.xcore.p2a7)={vdd-0.084} v(xlt.xcore.p2a8)={vdd-0.096} v(xlt.xcore.p2a9)={vdd-0.108} v(xlt.xcore.p2b1)={vdd-0.012} v(xlt.xcore.p2b2)={vdd-0.024} v(xlt.xcore.p2b3)={vdd-0.036}
.nodeset v(xlt.xcore.p2b4)={vdd-0.048} v(xlt.xcore.p2b5)={vdd-0.060} v(xlt.xcore.p2b6)={vdd-0.072} v(xlt.xcore.p2b7)={vdd-0.084} v(xlt.xcore.p2b8)={vdd-0.096} v(xlt.xcore.p2b9)={vdd-0.108}
.nodeset v(xlt.xcore.p3a1)={vdd-0.012} v(xlt.xcore.p3a2)={vdd-0.024} v(xlt.xcore.p3a3)={vdd-0.036} v(xlt.xcore.p3a4)={vdd-0.048} v(xlt.xcore.p3a5)={vdd-0.060} v(xlt.xcore.p3a6)={vdd-0.072}
.nodeset v(xlt.xcore.p3a7)={vdd-0.084} v(xlt.xcore.p3a8)={vdd-0.096} v(xlt.xcore.p3a9)={vdd-0.108} v(xlt.xcore.p3b1)={vdd-0.012} v(xlt.xcore.p3b2)={vdd-0.024} v(xlt.xcore.p3b3)={vdd-0.036}
.nodeset v(xlt.xcore.p3b4)={vdd-0.048} v(xlt.xcore.p3b5)={vdd-0.060} v(xlt.xcore.p3b6)={vdd-0.072} v(xlt.xcore.p3b7)={vdd-0.084} v(xlt.xcore.p3b8)={vdd-0.096} v(xlt.xcore.p3b9)={vdd-0.108}

.control
op
let icore_ratio = (v(xlt.vb) - v(xlt.xcore.qe)) / v(ptat)
let vref_op_v = v(vref)
let vin_op_mv = 1e3 * (v(xlt.vb) - v(xlt.va))
print icore_ratio vref_op_v vin_op_mv
ac lin 1 1k 1k
let psrr_db = -db(v(vref))
print psrr_db
.endc

.end
