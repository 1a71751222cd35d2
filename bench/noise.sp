* Lowtide output noise

.include ../ip/lowtide.spice

.param vdd=1.8

* Supply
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

* Body resistance of one res_xhigh_po strip, 0.69 um wide, from the kit's own sheet resistance
.param rsquare={sw_sky130_fd_pr__res_xhigh_po_rs/(0.69-0.056)}
.param rstrip100={rsquare*(100-0.0592)}
.param rstrip740={rsquare*(740-0.0592)}

* Thermal noise of the resistor bodies
* ngspice turns the kit's res_xhigh_po body into a behavioural source, which is silent in .noise, so
* only the 92 Ohm heads make noise. Each string below gets the thermal noise current of its body,
* taken from a noisy resistor shorted by a 0 V source and copied across the string's ends. The copy
* carries no current at DC and adds no conductance. Each string is taken whole between its labelled
* ends, because its inner nodes carry nothing else. A hierarchical name that the netlist lacks
* leaves its node floating, which stops the operating point.
rnr1 nr1 0 {4*rstrip100}
vnr1 nr1 0 0
fnr1 xlt.vb xlt.xcore.qe vnr1 1
rnr2 nr2 0 {40*rstrip100+rsquare*(50-0.0592)}
vnr2 nr2 0 0
fnr2 vref xlt.vbe vnr2 1
rnrd nrd 0 {32*rstrip100}
vnrd nrd 0 0
fnrd vdd xlt.xamp.rd32 vnrd 1
rnrz nrz 0 {8*rstrip100}
vnrz nrz 0 0
fnrz xlt.xamp.cc1 xlt.xamp.cc3 vnrz 1
rnrf nrf 0 {20*rstrip740}
vnrf nrf 0 0
fnrf xlt.xtrim.fs 0 vnrf 1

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
* Check the operating point
op
let icore_ratio = (v(xlt.vb) - v(xlt.xcore.qe)) / v(ptat)
let vref_op_v = v(vref)
print icore_ratio vref_op_v

* Take the spot noise from one sweep
* At 20 points a decade from 0.1 Hz, points 40, 80 and 120 fall on 10 Hz, 1 kHz and 100 kHz.
noise v(vref) vsup dec 20 0.1 1meg
setplot previous
let spot_f_10 = frequency[40]
let spot_f_1k = frequency[80]
let spot_f_100k = frequency[120]
let en_10hz_nv = onoise_spectrum[40] * 1e9
let en_1khz_nv = onoise_spectrum[80] * 1e9
let en_100khz_nv = onoise_spectrum[120] * 1e9
print spot_f_10 spot_f_1k spot_f_100k
print en_10hz_nv en_1khz_nv en_100khz_nv
set wr_singlescale
wrdata noise.txt onoise_spectrum

* Integrate the two bands
noise v(vref) vsup dec 20 0.1 10
let vn_0p1_10hz_uv = onoise_total * 1e6
print vn_0p1_10hz_uv
noise v(vref) vsup dec 20 10 100k
let vn_10hz_100khz_uv = onoise_total * 1e6
print vn_10hz_100khz_uv

* Write every source's share of the two bands
noise v(vref) vsup dec 20 0.1 10 1
print all > sources_0p1_10hz.txt
noise v(vref) vsup dec 20 10 100k 1
print all > sources_10hz_100khz.txt

* Repeat without the resistor bodies, as the kit's model stands in ngspice
alter fnr1 gain = 0
alter fnr2 gain = 0
alter fnrd gain = 0
alter fnrz gain = 0
alter fnrf gain = 0
noise v(vref) vsup dec 20 0.1 10
let silent_0p1_10hz_uv = onoise_total * 1e6
print silent_0p1_10hz_uv
noise v(vref) vsup dec 20 10 100k
let silent_10hz_100khz_uv = onoise_total * 1e6
print silent_10hz_100khz_uv
.endc

.end
