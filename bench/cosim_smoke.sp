Lowtide calibration logic through d_cosim, smoke test

* Drive clock and reset through 10 kOhm
* Reset is released mid-period, so the first edge that reads core_ok is at
* 55 us and ready is due at 985 us.
vclk clk_source 0 pulse(0 1.8 5u 20n 20n 4.98u 10u)
rclk clk_source clk 10k
vrst rst_source 0 pwl(0 0 50u 0 50.02u 1.8)
rrst rst_source rst_n 10k
vok ok_source 0 dc 1.8
rok ok_source core_ok 10k

* Drive cmp for the code 11010
* Each decision reads cmp two edges before it ends, at 325, 405, 485, 565
* and 645 us, and every cmp edge falls mid-period.
vcmp cmp_source 0 pulse(0 1.8 290u 1u 1u 119u 200u)
rcmp cmp_source cmp 10k

* Load the inputs like a gate
cclk clk 0 10f
crst rst_n 0 10f
cok core_ok 0 10f
ccmp cmp 0 10f

* Bridge into the logic and back
* din = {clk, rst_n, core_ok, cmp}, dout = {ready, cal, trim[4:0]}
abridge_in [clk rst_n core_ok cmp] [clk_d rst_d ok_d cmp_d] bridge_in
adut [clk_d rst_d ok_d cmp_d] [ready_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d] lt_cal_logic
abridge_out [ready_d cal_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [ready cal trim4 trim3 trim2 trim1 trim0] bridge_out

.model bridge_in adc_bridge(in_low=0.9 in_high=0.9)
.model bridge_out dac_bridge(out_low=0 out_high=1.8)
.model lt_cal_logic d_cosim(simulation="build/cosim/lt_cal.so")

* Load the outputs like a gate
cready ready 0 10f
ccal cal 0 10f
ctrim4 trim4 0 10f
ctrim3 trim3 0 10f
ctrim2 trim2 0 10f
ctrim1 trim1 0 10f
ctrim0 trim0 0 10f

.control
set num_threads=1
save ready cal trim4 trim3 trim2 trim1 trim0
tran 100n 1.2m 0 1u

* Measure the sequence
meas tran t_cal_rise when v(cal)=0.9 rise=1
meas tran t_cal_fall when v(cal)=0.9 fall=1
meas tran t_ready when v(ready)=0.9 rise=1
meas tran v_trim4 find v(trim4) at=1.19m
meas tran v_trim3 find v(trim3) at=1.19m
meas tran v_trim2 find v(trim2) at=1.19m
meas tran v_trim1 find v(trim1) at=1.19m
meas tran v_trim0 find v(trim0) at=1.19m

* Print the times and the final code
let t_cal_rise_us = t_cal_rise * 1e6
let t_cal_fall_us = t_cal_fall * 1e6
let t_ready_us = t_ready * 1e6
let trim4_bit = v_trim4 gt 0.9
let trim3_bit = v_trim3 gt 0.9
let trim2_bit = v_trim2 gt 0.9
let trim1_bit = v_trim1 gt 0.9
let trim0_bit = v_trim0 gt 0.9
let trim_code = 16 * trim4_bit + 8 * trim3_bit + 4 * trim2_bit + 2 * trim1_bit + trim0_bit
echo "t_cal_rise_us = $&t_cal_rise_us"
echo "t_cal_fall_us = $&t_cal_fall_us"
echo "t_ready_us = $&t_ready_us"
echo "trim4 = $&trim4_bit"
echo "trim3 = $&trim3_bit"
echo "trim2 = $&trim2_bit"
echo "trim1 = $&trim1_bit"
echo "trim0 = $&trim0_bit"
echo "trim_code = $&trim_code"
.endc

.end
