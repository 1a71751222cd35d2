* Lowtide loop gain at aout

.include ../ip/lowtide.spice

.param vdd=1.8

* Supply and logic levels
vsup vdd 0 {vdd}
vcal cal 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Blocks, with the loop broken between the amplifier and the hold switch
Xcore vdd 0 vg va vb vref vbe lt_core
Xvout vbe 0 lt_vout
Xamp vdd 0 va vb vg nbias itp itn cal cal_b aout lt_amp
Xtrim vdd 0 vg va vb t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b itp itn cal lt_trim
Xstart vdd 0 vg nbias lt_start
Xctrl vdd 0 cal trim0 trim1 trim2 trim3 trim4 cal_b t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b aout_load vg nbias cmp core_ok lt_ctrl
vinject aout_load aout dc 0 ac 1
iinject 0 aout dc 0 ac 0

* Next stage on vref
XCL vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XML 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Thermal voltage times ln 8, the expected drop across R1
bptat ptat 0 v=8.617333e-5*(temper+273.15)*ln(8)

* Tighten the tolerances
* The default reltol leaves up to 1 mV of error in vref, a third of the line limit.
.options reltol=1e-6 vntol=1e-9

* Seed the working point
.nodeset v(vg)={vdd-1.15} v(va)=0.64 v(vb)=0.64 v(vref)=1.22 v(nbias)=0.5 v(aout)={vdd-1.15} v(itn)={vdd-1.1} v(itp)={vdd-1.1}

* Seed the inner nodes of the mirror stacks
* Without them the solver found a false state at sf and 0 C, with vref at 0.96 V.
.nodeset v(xcore.p1a1)={vdd-0.012} v(xcore.p1a2)={vdd-0.024} v(xcore.p1a3)={vdd-0.036} v(xcore.p1a4)={vdd-0.048} v(xcore.p1a5)={vdd-0.060} v(xcore.p1a6)={vdd-0.072}
.nodeset v(xcore.p1a7)={vdd-0.084} v(xcore.p1a8)={vdd-0.096} v(xcore.p1a9)={vdd-0.108} v(xcore.p1b1)={vdd-0.012} v(xcore.p1b2)={vdd-0.024} v(xcore.p1b3)={vdd-0.036}
.nodeset v(xcore.p1b4)={vdd-0.048} v(xcore.p1b5)={vdd-0.060} v(xcore.p1b6)={vdd-0.072} v(xcore.p1b7)={vdd-0.084} v(xcore.p1b8)={vdd-0.096} v(xcore.p1b9)={vdd-0.108}
.nodeset v(xcore.p2a1)={vdd-0.012} v(xcore.p2a2)={vdd-0.024} v(xcore.p2a3)={vdd-0.036} v(xcore.p2a4)={vdd-0.048} v(xcore.p2a5)={vdd-0.060} v(xcore.p2a6)={vdd-0.072}
.nodeset v(xcore.p2a7)={vdd-0.084} v(xcore.p2a8)={vdd-0.096} v(xcore.p2a9)={vdd-0.108} v(xcore.p2b1)={vdd-0.012} v(xcore.p2b2)={vdd-0.024} v(xcore.p2b3)={vdd-0.036}
.nodeset v(xcore.p2b4)={vdd-0.048} v(xcore.p2b5)={vdd-0.060} v(xcore.p2b6)={vdd-0.072} v(xcore.p2b7)={vdd-0.084} v(xcore.p2b8)={vdd-0.096} v(xcore.p2b9)={vdd-0.108}
.nodeset v(xcore.p3a1)={vdd-0.012} v(xcore.p3a2)={vdd-0.024} v(xcore.p3a3)={vdd-0.036} v(xcore.p3a4)={vdd-0.048} v(xcore.p3a5)={vdd-0.060} v(xcore.p3a6)={vdd-0.072}
.nodeset v(xcore.p3a7)={vdd-0.084} v(xcore.p3a8)={vdd-0.096} v(xcore.p3a9)={vdd-0.108} v(xcore.p3b1)={vdd-0.012} v(xcore.p3b2)={vdd-0.024} v(xcore.p3b3)={vdd-0.036}
.nodeset v(xcore.p3b4)={vdd-0.048} v(xcore.p3b5)={vdd-0.060} v(xcore.p3b6)={vdd-0.072} v(xcore.p3b7)={vdd-0.084} v(xcore.p3b8)={vdd-0.096} v(xcore.p3b9)={vdd-0.108}

.control
set wr_singlescale
op
let icore_ratio = (v(vb) - v(xcore.qe)) / v(ptat)
let vref_op_v = v(vref)
print icore_ratio vref_op_v
ac dec 20 1 100meg
wrdata voltage.txt v(aout) i(vinject)
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 1 100meg
wrdata current.txt v(aout) i(vinject)
.endc

.end
