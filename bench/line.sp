* Lowtide line regulation

.include ../ip/lowtide.spice

* Supply ramped down over its range
* A falling ramp of 0.1 V/ms replaces a DC sweep. DC continuation lost the working point below
* 1.68 V and fell into the latched state, while a transient keeps it. The ramp falls so that C1
* gives no kick, and slowly so that the charge on the mirror gates costs the loop nothing. The first
* 0.4 ms at 1.98 V let the seeded operating point settle, and stay out of the window.
vsup vdd 0 pwl(0 1.98 0.5m 1.98 4.1m 1.62 4.3m 1.62)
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
* The starting operating point has no start-up circuit, so the zero-current state is as valid as the working point.
.nodeset v(xlt.vg)=0.83 v(xlt.va)=0.64 v(xlt.vb)=0.64 v(vref)=1.22 v(xlt.nbias)=0.5 v(xlt.itn)=0.88 v(xlt.itp)=0.88 v(xlt.aout)=0.83

.tran 1u 4.3m 0 10u

.control
save vdd vref ptat xlt.vb xlt.xcore.qe
run
let ratio = (v(xlt.vb) - v(xlt.xcore.qe)) / v(ptat)
meas tran vref_max_v max v(vref) from=0.4m to=4.3m
meas tran vref_min_v min v(vref) from=0.4m to=4.3m
meas tran icore_ratio_max max ratio from=0.4m to=4.3m
meas tran icore_ratio_min min ratio from=0.4m to=4.3m
let dvref_mv = (vref_max_v - vref_min_v) * 1000
print dvref_mv

* Write the sweep for the datasheet
set wr_singlescale
wrdata line.txt v(vdd) v(vref)
.endc

.end
