* Lowtide restart after a supply dip

.include ../ip/lowtide.spice

.param vdd=1.8
.param tramp=20u
.param cstart=0
.param vlow=0.6
.param tdrop=1.3m
.param tlow=50u
.param trestart={tdrop + tramp + tlow}
.param tref={trestart + tramp*min(1, (1.62 - vlow)/(vdd - vlow))}
.param trelease={tramp*min(1, 1.55/vdd) + 50u}
.param tassert={tdrop + tramp*max(0, (vdd - 1.55)/(vdd - vlow))}
.param trerelease={trestart + tramp*min(1, (1.55 - vlow)/(vdd - vlow)) + 50u}
.param tstop={tref + 2.3m}

* Supply through its source resistance
* After ready the supply falls to vlow, where the core is off, stays there for tlow and ramps again.
vsup vsup_src 0 pwl(0 0 {tramp} {vdd} {tdrop} {vdd} {tdrop + tramp} {vlow} {trestart} {vlow} {trestart + tramp} {vdd})
rsup vsup_src vdd 10
vstart vdd vdd_start 0
vstartgnd vss_start 0 0

* Clock and reset through a real source impedance
* Reset follows the supply through 1.55 V and is released 50 us after each rise through it.
* The clock node has no pin capacitor. On 10 kOhm a 5 fF pin is a 50 ps lag on a 20 ns edge, yet its
* charge cut the time step inside every edge, which cost 13 of the 44 steps of each idle clock period.
vclk clk_src 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
rclk clk_src clk 10k
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease + 20n} {vdd} {tassert} {vdd} {tassert + 20n} 0 {trerelease} 0 {trerelease + 20n} {vdd})
rrst rst_src rst_n 10k
crst rst_n 0 5f

* Analog circuit
Xlt vdd 0 vdd_start vss_start vref cal trim0 trim1 trim2 trim3 trim4 cmp core_ok lowtide

* Next stage on vref
XCL vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XML 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Calibration logic
* din = {clk, rst_n, core_ok, cmp}, dout = {ready, cal, trim[4:0]}
abridge_in [clk rst_n core_ok cmp] [clk_d rst_d ok_d cmp_d] bridge_in
adut [clk_d rst_d ok_d cmp_d] [ready_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d] lt_cal_logic
abridge_out [ready_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d] [ready cal_l trim4_l trim3_l trim2_l trim1_l trim0_l] bridge_out
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=20n t_fall=20n)
.model lt_cal_logic d_cosim(simulation="$ROOT/build/cosim/lt_cal.so")

* Logic outputs through the cell drive resistance
rcal cal_l cal 5k
rtrim4 trim4_l trim4 5k
rtrim3 trim3_l trim3 5k
rtrim2 trim2_l trim2 5k
rtrim1 trim1_l trim1 5k
rtrim0 trim0_l trim0 5k
cready ready 0 5f

* Ready's logic threshold, for the end of the run
vreadyhalf readyhalf 0 {vdd/2}

* Start-up capacitor at its initial charge
.ic v(xlt.xstart.kick)={-cstart*vdd}

.tran 0.2u {tstop} 0 2u

.control
save vdd vref ready readyhalf cal vsup#branch vstartgnd#branch xlt.va xlt.vb trim4 trim3 trim2 trim1 trim0 xlt.vg xlt.itp xlt.aout xlt.nbias xlt.xamp.cs xlt.xcore.p1a1 xlt.xcore.p1a2 xlt.xcore.p1a3 xlt.xcore.p1a4 xlt.xcore.p1a5 xlt.xcore.p1a6 xlt.xcore.p1a7 xlt.xcore.p1a8 xlt.xcore.p1a9 xlt.xcore.p1b1 xlt.xcore.p1b2 xlt.xcore.p1b3 xlt.xcore.p1b4 xlt.xcore.p1b5 xlt.xcore.p1b6 xlt.xcore.p1b7 xlt.xcore.p1b8 xlt.xcore.p1b9 xlt.xcore.p2a1 xlt.xcore.p2a2 xlt.xcore.p2a3 xlt.xcore.p2a4 xlt.xcore.p2a5 xlt.xcore.p2a6 xlt.xcore.p2a7 xlt.xcore.p2a8 xlt.xcore.p2a9 xlt.xcore.p2b1 xlt.xcore.p2b2 xlt.xcore.p2b3 xlt.xcore.p2b4 xlt.xcore.p2b5 xlt.xcore.p2b6 xlt.xcore.p2b7 xlt.xcore.p2b8 xlt.xcore.p2b9 xlt.xcore.p3a1 xlt.xcore.p3a2 xlt.xcore.p3a3 xlt.xcore.p3a4 xlt.xcore.p3a5 xlt.xcore.p3a6 xlt.xcore.p3a7 xlt.xcore.p3a8 xlt.xcore.p3a9 xlt.xcore.p3b1 xlt.xcore.p3b2 xlt.xcore.p3b3 xlt.xcore.p3b4 xlt.xcore.p3b5 xlt.xcore.p3b6 xlt.xcore.p3b7 xlt.xcore.p3b8 xlt.xcore.p3b9

* End the run 160 us after the second ready
* Each stop waits for the next edge of ready: its first rise, its fall when the dip asserts reset, and
* its rise after the restart. A run in which one of them never comes goes on to tstop and fails its rows.
stop when v(ready) > readyhalf
run
let last = length(time) - 1
let going = v(ready)[last] > v(readyhalf)[last]
if going
  delete all
  stop when v(ready) < readyhalf
  resume
  let last = length(time) - 1
  let going = v(ready)[last] < v(readyhalf)[last]
end
if going
  delete all
  stop when v(ready) > readyhalf
  resume
  let last = length(time) - 1
  let going = v(ready)[last] > v(readyhalf)[last]
end
if going
  delete all
  let tend = time[last] + 160u
  stop when time > $&tend
  resume
end

wrdata repower.txt v(vdd) v(vref) v(ready) i(vsup) i(vstartgnd) v(cal) v(xlt.vb)-v(xlt.va) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)

* Write the watched nodes for the rail guard
set wr_singlescale
wrdata rails.txt v(vdd) v(xlt.vg) v(xlt.itp) v(xlt.aout) v(xlt.nbias) v(vref) v(xlt.xamp.cs) v(xlt.xcore.p1a1) v(xlt.xcore.p1a2) v(xlt.xcore.p1a3) v(xlt.xcore.p1a4) v(xlt.xcore.p1a5) v(xlt.xcore.p1a6) v(xlt.xcore.p1a7) v(xlt.xcore.p1a8) v(xlt.xcore.p1a9) v(xlt.xcore.p1b1) v(xlt.xcore.p1b2) v(xlt.xcore.p1b3) v(xlt.xcore.p1b4) v(xlt.xcore.p1b5) v(xlt.xcore.p1b6) v(xlt.xcore.p1b7) v(xlt.xcore.p1b8) v(xlt.xcore.p1b9) v(xlt.xcore.p2a1) v(xlt.xcore.p2a2) v(xlt.xcore.p2a3) v(xlt.xcore.p2a4) v(xlt.xcore.p2a5) v(xlt.xcore.p2a6) v(xlt.xcore.p2a7) v(xlt.xcore.p2a8) v(xlt.xcore.p2a9) v(xlt.xcore.p2b1) v(xlt.xcore.p2b2) v(xlt.xcore.p2b3) v(xlt.xcore.p2b4) v(xlt.xcore.p2b5) v(xlt.xcore.p2b6) v(xlt.xcore.p2b7) v(xlt.xcore.p2b8) v(xlt.xcore.p2b9) v(xlt.xcore.p3a1) v(xlt.xcore.p3a2) v(xlt.xcore.p3a3) v(xlt.xcore.p3a4) v(xlt.xcore.p3a5) v(xlt.xcore.p3a6) v(xlt.xcore.p3a7) v(xlt.xcore.p3a8) v(xlt.xcore.p3a9) v(xlt.xcore.p3b1) v(xlt.xcore.p3b2) v(xlt.xcore.p3b3) v(xlt.xcore.p3b4) v(xlt.xcore.p3b5) v(xlt.xcore.p3b6) v(xlt.xcore.p3b7) v(xlt.xcore.p3b8) v(xlt.xcore.p3b9)
.endc

.end
