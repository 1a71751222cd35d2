* Lowtide supply rejection

.include ../ip/lowtide.spice

.param vdd=1.8

* Supply with its ripple
vsup vdd 0 dc {vdd} ac 1
vstart vdd vdd_start 0
vstartgnd vss_start 0 0

* Logic outputs at code 10000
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

* Tighten the tolerances
* The default reltol leaves up to 1 mV of error in vref, a third of the line limit.
.options reltol=1e-6 vntol=1e-9

* Seed the working point
.nodeset v(xlt.vg)={vdd-1.15} v(xlt.va)=0.64 v(xlt.vb)=0.64 v(vref)=1.22 v(xlt.nbias)=0.5 v(xlt.itn)={vdd-1.1} v(xlt.itp)={vdd-1.1} v(xlt.aout)={vdd-1.15}

.control
op
let icore_ratio = (v(xlt.vb) - v(xlt.xcore.qe)) / v(ptat)
let vref_op_v = v(vref)
print icore_ratio vref_op_v
ac lin 1 1k 1k
let psrr_db = -db(v(vref))
print psrr_db
.endc

.end
