* Lowtide comparator noise in calibration

.include ../ip/lowtide.spice

.param vdd=1.8

* Supply
vsup vdd 0 {vdd}
vstart vdd vdd_start 0
vstartgnd vss_start 0 0

* Calibration line, low for the closed-loop point
vcal cal_src 0 0
rcal cal_src cal 5k

* Trim code 10001, the last trial of a part that calibrates to 16 or 17
rtrim4 vdd trim4 5k
rtrim3 trim3 0 5k
rtrim2 trim2 0 5k
rtrim1 trim1 0 5k
vtrim0 trim0_src 0 {vdd}
rtrim0 trim0_src trim0 5k

* Analog circuit
Xlt vdd 0 vdd_start vss_start vref cal trim0 trim1 trim2 trim3 trim4 cmp core_ok lowtide

* Next stage on vref, and the logic inputs
XCL vref 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XML 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
ccmp cmp 0 5f
cok core_ok 0 5f

* Thermal voltage times ln 8, the expected drop across R1
bptat ptat 0 v=8.617333e-5*(temper+273.15)*ln(8)

* Held mirror gates
* In calibration vg keeps its charge on the mirror gates. A silent 1 GOhm ties it at DC to the level
* that the closed loop left, and above about 30 Hz vg floats as it does on the chip. Leakage into vg
* drops across the 1 GOhm, so the control section corrects the level once.
vhold hold 0 dc {vdd-1.15}
rhold hold xlt.vg 1g noisy=0

* DC servo at the trip point
* No code holds the open-loop amplifier off its rails, so a servo feeds itp, the node that the trim
* DAC feeds, with the current that keeps aout at half the supply. Its filter (1e12 Ohm, 1 F) leaves
* a loop gain under 1e-6 at 0.1 Hz, so the gain and noise runs see the comparator open loop. The
* servo current is the comparator's distance from its threshold. It is off for the closed loop.
vtrip trip 0 {vdd/2}
eservo error 0 xlt.aout trip 1
rservo error slow 1e12 noisy=0
cservo slow 0 1
gservo 0 xlt.itp slow 0 0

* Test currents into the non-inverting gate and into itp
iinp 0 xlt.xamp.inp dc 0 ac 1
iitp 0 xlt.itp dc 0 ac 0

* Tighten the tolerances
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* Seed the working point
.nodeset v(xlt.vg)={vdd-1.15} v(xlt.va)=0.64 v(xlt.vb)=0.64 v(vref)=1.22 v(xlt.nbias)=0.5 v(xlt.itn)={vdd-1.1} v(xlt.itp)={vdd-1.1} v(xlt.aout)={vdd-1.15}

* Seed the inner nodes of the mirror stacks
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
* Check the closed-loop point and take the residual
* Figures that later analyses need are kept in variables, because each analysis opens a new plot.
op
let icore_ratio = (v(xlt.vb) - v(xlt.xcore.qe)) / v(ptat)
let vref_op_v = v(vref)
let residual_uv = (v(xlt.vb) - v(xlt.va)) * 1e6
print icore_ratio vref_op_v residual_uv
let vg_closed = v(xlt.vg)
let supply = v(vdd)
set vg_closed = "$&vg_closed"
set supply = "$&supply"

* Take the noise of vg that the hold freezes
noise v(xlt.vg) iinp dec 20 0.1 1meg
let vg_noise_uv = onoise_total * 1e6
print vg_noise_uv
set vg_noise_uv = "$&vg_noise_uv"

* Hold vg, raise cal and close the servo
alter vhold dc = $vg_closed
alter vcal dc = $supply
alter gservo gain = 1u
op

* Correct the hold level once for the leakage through the 1 GOhm
let hold_level = $vg_closed + ($vg_closed - v(xlt.vg))
set hold_level = "$&hold_level"
alter vhold dc = $hold_level
op
let icore_ratio_cal = (v(xlt.vb) - v(xlt.xcore.qe)) / v(ptat)
let vref_cal_v = v(vref)
let aout_cal_v = v(xlt.aout)
let vg_shift_uv = (v(xlt.vg) - $vg_closed) * 1e6
let servo_pa = v(slow) * 1e-6 * 1e12
print icore_ratio_cal vref_cal_v aout_cal_v vg_shift_uv servo_pa
set servo_pa = "$&servo_pa"

* Gain from the gates
ac dec 20 0.1 1meg
let vin = v(xlt.xamp.inp) - v(xlt.va)
let gain = mag(v(xlt.aout) / vin)
let zin = mag(vin)
let gain_0p1hz = gain[0]
let gain_db = db(gain_0p1hz)
let zin_0p1hz_ohm = zin[0]
let zin_flatness = zin[100] / zin[0]
let gain_half = gain_0p1hz / sqrt(2)
meas ac f_pole_hz when gain=$&gain_half fall=1
print gain_db zin_0p1hz_ohm zin_flatness
set gain = "$&gain_0p1hz"
set zin = "$&zin_0p1hz_ohm"

* Gain from itp and from vg
alter @iinp[acmag] = 0
alter @iitp[acmag] = 1
ac dec 20 0.1 1
let itp_to_input = mag(v(xlt.aout))[0] / $gain
set itp_to_input = "$&itp_to_input"
alter @iitp[acmag] = 0
alter @vhold[acmag] = 1
ac dec 20 0.1 1
let vg_to_input = mag(v(xlt.aout) / v(xlt.vg))[0] / $gain
print vg_to_input
set vg_to_input = "$&vg_to_input"
alter @vhold[acmag] = 0
alter @iinp[acmag] = 1

* Distance from the threshold at the last trial
let margin_uv = abs($servo_pa) * 1e-12 * $itp_to_input * 1e6
print margin_uv
set margin_uv = "$&margin_uv"

* Input-referred noise over the window's bandwidth and from 10 Hz up
* cal is high for four clock periods (40 us) before the logic reads cmp, and the open-loop pole is
* slower than that, so the comparator averages its input over the window and the noise bandwidth
* is 1 / (2 x 40 us).
let band_hz = 1 / (2 * 40e-6)
set band_hz = "$&band_hz"
noise v(xlt.aout) iinp dec 20 0.1 $band_hz 1
let vn_input_uv = inoise_total * $zin * 1e6
print vn_input_uv
set vn_input_uv = "$&vn_input_uv"
print all > sources_window.txt
noise v(xlt.aout) iinp dec 20 10 $band_hz
let vn_input_10hz_uv = inoise_total * $zin * 1e6
print vn_input_10hz_uv
noise v(xlt.aout) iinp dec 20 0.1 1meg
setplot previous
let en_input_1khz_f = frequency[80]
let en_input_1khz_nv = inoise_spectrum[80] * $zin * 1e9
print en_input_1khz_f en_input_1khz_nv

* Refer the frozen vg to the input
let vn_hold_uv = $vg_noise_uv * $vg_to_input
let vn_total_uv = sqrt($vn_input_uv^2 + vn_hold_uv^2)
print vn_hold_uv vn_total_uv
set vn_total_uv = "$&vn_total_uv"

* Step of one code
alter vtrim0 dc = 0
op
let servo_16_pa = v(slow) * 1e-6 * 1e12
let step_uv = abs(servo_16_pa - $servo_pa) * 1e-12 * $itp_to_input * 1e6
print servo_16_pa step_uv

* Chance that noise flips the last decision
* Q(x) by Abramowitz and Stegun 26.2.17, within 7.5e-8. The noise is taken as Gaussian.
let x = $margin_uv / $vn_total_uv
let t = 1 / (1 + 0.2316419 * x)
let p_flip = exp(-x^2 / 2) / sqrt(2 * pi) * t * (0.319381530 + t * (-0.356563782 + t * (1.781477937 + t * (-1.821255978 + t * 1.330274429))))
print p_flip

* Average chance for a residual spread evenly over half a step either side of zero
let a = step_uv / 2 / $vn_total_uv
let t = 1 / (1 + 0.2316419 * a)
let qa = exp(-a^2 / 2) / sqrt(2 * pi) * t * (0.319381530 + t * (-0.356563782 + t * (1.781477937 + t * (-1.821255978 + t * 1.330274429))))
let p_flip_even = (a * qa + (1 - exp(-a^2 / 2)) / sqrt(2 * pi)) / a
print p_flip_even
.endc

.end
