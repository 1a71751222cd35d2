* Lowtide error amplifier

.subckt lt_amp vdd vss va vb vg nbias itp itn cal cal_b aout

* Input swap
* The non-inverting gate (inp) sees vb in normal operation and va in calibration, so that both gates sit at va.
* L = 0.5 keeps the off-state leakage onto the gate small.
XSWBN vb cal_b inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSWBP vb cal inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSWAN va cal inp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSWAP va cal_b inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Input pair, 16/2 a side
* Wide for tail headroom at fast_hot, where va falls to about 0.55 V.
XMA1 itn va tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMA2 itn va tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 itp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 itp inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Load mirror, 10/8 a side
* Wide for a low Vsg (0.93 V at typical, 1.00 V at slow_cold), so that the input pair keeps about 0.19 V
* across it down to a 1.4 V supply. A 2/40 load left it 55 mV at slow_cold and moved the input offset
* by 2.1 mV between 1.8 and 1.4 V. At 10/4 the load's mismatch, which weak inversion refers to the
* input almost one to one, spread the calibrated codes over 10 to 24 in five samples.
XML itn itn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMR itp itn vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Tail, two bias units
XMT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second stage, four 14/8
* Four times the load's current in 5.6 times its width, so that itp sits near itn at any supply and the
* pair sees about one drain voltage on both sides. The extra width centres the offset that remains at
* code 10000 within the code (-0.03 to +0.06 mV). With 10/8 units it sat 7 uV from a decision
* threshold at slow_cold, and the model and the transistors calibrated to neighbouring codes.
* In the latched state, with itp pinned at the tail, they source more than the sink at its capped
* current, so that state is no DC solution.
XMC1 aout itp cs vdd sky130_fd_pr__pfet_01v8 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMC2 aout itp cs vdd sky130_fd_pr__pfet_01v8 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMC3 aout itp cs vdd sky130_fd_pr__pfet_01v8 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMC4 aout itp cs vdd sky130_fd_pr__pfet_01v8 w=14 l=8 ad=4.06 as=4.06 pd=28.58 ps=28.58

* Second-stage pull-up limit
* Four stacks of two 2/8 devices on vg feed the second stage. Saturated they would pass several
* times its 80 nA, so at the working point they sit in triode. When vg rises past the working
* point, the limit falls with the core current, so the second stage cannot drive vg far up and
* collapse the core, the bias leg and the sink together.
XMLIM1A l1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLIM1B cs vg l1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLIM2A l2 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLIM2B cs vg l2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLIM3A l3 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLIM3B cs vg l3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLIM4A l4 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLIM4B cs vg l4 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Second-stage sink, four bias units
XMS1 aout nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 aout nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 aout nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 aout nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bias leg
* The 10 MOhm source resistor caps the sink current when vg falls to ground, and cuts the local
* positive feedback from vg through nbias to the sink. It is drawn as 32 strips of 100 um in series.
XRD1 vdd rd1 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD2 rd1 rd2 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD3 rd2 rd3 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD4 rd3 rd4 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD5 rd4 rd5 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD6 rd5 rd6 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD7 rd6 rd7 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD8 rd7 rd8 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD9 rd8 rd9 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD10 rd9 rd10 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD11 rd10 rd11 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD12 rd11 rd12 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD13 rd12 rd13 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD14 rd13 rd14 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD15 rd14 rd15 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD16 rd15 rd16 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD17 rd16 rd17 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD18 rd17 rd18 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD19 rd18 rd19 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD20 rd19 rd20 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD21 rd20 rd21 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD22 rd21 rd22 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD23 rd22 rd23 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD24 rd23 rd24 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD25 rd24 rd25 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD26 rd25 rd26 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD27 rd26 rd27 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD28 rd27 rd28 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD29 rd28 rd29 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD30 rd29 rd30 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD31 rd30 rd31 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRD32 rd31 rd32 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XMP rd32 vg nbias vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Miller capacitor with nulling resistor and switch
* Rz is 2.5 MOhm, several times 1/gm2, because the second stage runs in moderate inversion and a smaller
* Rz left the zero close to crossover (37 deg of margin with 0.63 MOhm).
* Cc is four 25 um units, because the kit's generator draws at most 30 um a side and LVS compares
* the units after merging, perimeter term included.
XCC1 itp cc1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC2 itp cc1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC3 itp cc1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCC4 itp cc1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRZ1 cc1 cz1 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRZ2 cz1 cz2 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRZ3 cz2 cz3 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRZ4 cz3 cz4 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRZ5 cz4 cz5 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRZ6 cz5 cz6 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRZ7 cz6 cz7 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XRZ8 cz7 cc3 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XSWCN cc3 cal_b aout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSWCP cc3 cal aout vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lt_amp
