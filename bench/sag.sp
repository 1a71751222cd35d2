* Lowtide supply sag with the code held

.include ../ip/lowtide.spice

.param vdd=1.8
.param vtop=1.8
.param vfloor=1.4
.param vpor=1.55
.param tramp=20u
.param tsag=1.15m
.param tfall=1m
.param tdwell=1m
.param trise=1m
.param tback={tsag + tfall + tdwell + trise}
.param tstop={tback + 100u}

* Supply through its source resistance
* After calibration at vtop the supply falls to the floor, stays there and returns, each in 1 ms.
vsup vsup_src 0 pwl(0 0 {tramp} {vtop} {tsag} {vtop} {tsag + tfall} {vfloor} {tsag + tfall + tdwell} {vfloor} {tback} {vtop})
rsup vsup_src vdd 10
vstart vdd vdd_start 0
vstartgnd vss_start 0 0

* Clock and reset through a real source impedance
* Reset is released 50 us after the ramp passes vpor and stays released, because the chip's power-on
* reset must not assert above the floor.
* The clock node has no pin capacitor. On 10 kOhm a 5 fF pin is a 50 ps lag on a 20 ns edge, yet its
* charge cut the time step inside every edge, which cost 13 of the 44 steps of each idle clock period.
vclk clk_src 0 pulse(0 {vtop} 5u 20n 20n 4.98u 10u)
rclk clk_src clk 10k
vrst rst_src 0 pwl(0 0 {tramp*vpor/vtop + 50u} 0 {tramp*vpor/vtop + 50u + 20n} {vtop})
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
.model bridge_in adc_bridge(in_low={0.5*vfloor} in_high={0.5*vfloor})
.model bridge_out dac_bridge(out_low=0 out_high={vtop} t_rise=20n t_fall=20n)
.model lt_cal_logic d_cosim(simulation="$ROOT/build/cosim/lt_cal.so")

* Output buffers on the sagging rail
* The bridges' high level is a fixed parameter, so each logic output passes through two inverters of
* standard-cell size on vdd, as the chip's own cells on that rail would drive it.
.subckt rail_buffer in out vdd vss
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.17 as=0.17 pd=1.82 ps=1.82
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52
.ends rail_buffer
Xbcal cal_l cal vdd 0 rail_buffer
Xbtrim4 trim4_l trim4 vdd 0 rail_buffer
Xbtrim3 trim3_l trim3 vdd 0 rail_buffer
Xbtrim2 trim2_l trim2 vdd 0 rail_buffer
Xbtrim1 trim1_l trim1 vdd 0 rail_buffer
Xbtrim0 trim0_l trim0 vdd 0 rail_buffer
cready ready 0 5f

.tran 0.2u {tstop} 0 2u

.control
save vdd vref ready trim4_l trim3_l trim2_l trim1_l trim0_l
run
wrdata sag.txt v(vdd) v(vref) v(ready) v(trim4_l) v(trim3_l) v(trim2_l) v(trim1_l) v(trim0_l)
.endc

.end
