# Lowtide datasheet

Lowtide is an always-on 1.2 V class bandgap reference for SKY130. It draws about 310 nA at typical, and it nulls the offset of its own error amplifier at every power-up, so its output spread is set by a 5-bit trim step rather than by the amplifier's matching. You use it in a domain that stays alive while the rest of the chip sleeps, such as the signal-detect and power-sequencing domain of an optical transceiver.

The IP is two parts that you place side by side. The analog macro `lowtide` holds a weak-inversion PTAT core over a 1:8 `pnp_05v5` pair, a two-stage Miller error amplifier, a 5-bit trim DAC, a zero-quiescent start-up circuit and the switch drivers. The calibration logic `lt_cal` is synthesisable SystemVerilog on `sky130_fd_sc_hd`. After the core starts, `lt_cal` turns the amplifier into a comparator, finds the trim code by successive approximation, closes the loop again, raises `ready` and gates its own clock.

## Pins

### Analog macro `lowtide`

| Pin | Direction | Connect to |
|---|---|---|
| `vdd` | supply | 1.62 to 1.98 V |
| `vss` | ground | chip ground |
| `vdd_start` | supply | `vdd` (a separate pin only so that a bench can measure the start-up current) |
| `vss_start` | ground | `vss`, for the same reason |
| `vref` | analog out | a gate and capacitance only, about 1 pF (no DC load, about 15 MOhm source resistance) |
| `cal` | in | `lt_cal.cal` |
| `trim0` to `trim4` | in | `lt_cal.trim[0]` to `trim[4]` |
| `cmp` | out | `lt_cal.cmp` (comparator readout, valid while `cal` is high) |
| `core_ok` | out | `lt_cal.core_ok` (high while the core runs) |

### Calibration logic `lt_cal`

| Pin | Direction | Meaning |
|---|---|---|
| `clk` | in | 100 kHz clock, running from power-up |
| `rst_n` | in | active-low reset from the chip's power-on reset |
| `core_ok`, `cmp` | in | from the analog macro, synchronised inside |
| `cal`, `trim[4:0]` | out | to the analog macro |
| `ready` | out | high when the reference is calibrated and settled |

`rst_n` must be asserted whenever the supply falls below the range, because `lt_cal` stops watching `core_ok` once the loop has started to settle. A dip that stops the core without a reset would leave the code of the last calibration, or a calibration made on a stopped core.

## Operating conditions

| Condition | Range |
|---|---|
| Supply `vdd` | 1.62 to 1.98 V, and down to 1.4 V in the extended range below |
| Temperature | 0 to 70 C |
| Supply ramp | 20 us to 1 ms tested |
| Clock | 100 kHz |
| Load on `vref` | one MOS gate and 1 pF of `cap_mim_m3_1` in every bench |

## Characteristics

The corners are typical (tt, 1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 70 C, resistors and capacitors low). Every limit is the specification's, and rows marked "own" are the project's. In the Source column, "extraction" means that `lt_core`, `lt_amp` and `lt_start` are simulated from their extracted layouts (Magic, capacitance only) while `lt_vout`, `lt_trim` and `lt_ctrl` stay schematics with estimated wire loads and junction areas. The run is the bench of `signoff run signoff/lowtide.toml` named in the last column, from one CI run in a clean clone of commit `105bcba` (`.ci/run`), except the rows whose run is a command of `bench/records.toml`, run outside CI at each corner. The rows marked `tc_effect` come from an earlier circuit.

| Figure | Limit | Worst case | Corner | Source | Run |
|---|---|---|---|---|---|
| Settled `vref` after power-up and calibration | 1.14 to 1.26 V | 1.2203 to 1.2265 V | every corner, both ramps, C1 empty or at half supply | extraction | `powerup` |
| Supply current after `ready` | at most 400 nA at typical | 311.2 nA | typical | extraction | `powerup` |
| Supply current after `ready`, other corners | printed only | 419.2 nA at fast_hot, 244.4 nA at slow_cold | fast_hot | extraction | `powerup` |
| The same with the resistor TC restored | printed only | 468.8 nA at fast_hot, 228.1 nA at slow_cold | fast_hot | extraction, resistor TC restored | `tc_effect` |
| `ready` after the supply crosses 1.62 V | at most 2 ms | 0.989 ms | fast_hot, 20 us ramp | extraction | `powerup` |
| `vref` at `ready` against its settled value | at most 0.5 % | 1.7e-6 % | slow_cold, 1 ms ramp | extraction | `powerup` |
| Start-up circuit current after `ready` | at most 2 nA | 0.0125 nA | fast_hot | extraction | `powerup` |
| Residual input offset after calibration (own) | at most 0.35 mV | 0.048 mV, code 16 at every corner | fast_hot | extraction | `powerup` |
| Core start-up after the supply crosses 1.62 V | at most 500 us | 72.0 us | slow_cold, 20 us ramp, C1 at half supply | extraction | `startup` |
| Loop phase margin | at least 50 deg | 74.1 deg | fast_hot | extraction | `loop` |
| `vref` spread after calibration, sigma over mean, 20 samples | at most 0.667 % | 0.350 % | typical, mismatch | extraction | `trim` |
| `vref` spread before calibration | printed only | 1.034 % | typical, mismatch | extraction | `trim` |
| Temperature coefficient after calibration, 0 to 70 C | at most 60 ppm/C | 13.9 ppm/C | fast_hot | extraction, resistor TC restored | `tempco` |
| Temperature coefficient at typical (stretch) | at most 30 ppm/C | 12.3 ppm/C | typical | extraction, resistor TC restored | `tempco` |
| Temperature coefficient over 10 calibrated mismatch samples (own) | at most 60 ppm/C | 51.2 ppm/C | typical, mismatch | extraction, resistor TC restored | `tempco` |
| Trim step drift over 0 to 70 C (own) | at most 2 % | 1.31 % | fast_hot | extraction, resistor TC restored | `trimstep` |
| `vref` change over 1.62 to 1.98 V | at most 3 mV | 0.57 mV | slow_cold | extraction | `line` |
| Supply rejection at 1 kHz (stretch), code 10000 | at least 40 dB | 45.9 dB | slow_cold | extraction | `psrr` |
| The same at the calibrated codes 01001 and 10110 (stretch) | at least 40 dB | 38.6 dB, missed (33.1 dB at code 11111) | slow_cold, code 10110 | extraction | `psrr` in `bench/records.toml` |
| `vref` change over 1.62 to 1.98 V at codes 00000 and 11111 (own) | at most 3 mV | 2.03 mV | slow_cold, code 11111 | extraction | `line` in `bench/records.toml` |
| `vref` after a dip to 0.6 V for 50 us (own) | 1.14 to 1.26 V | 1.2203 to 1.2265 V | every corner | extraction | `repower` |
| Core start-up after a 1 ms fall to 0 V (own) | at most 500 us | 71.4 us | slow_cold | extraction | `discharge` |
| Largest node excursion beyond the rails (own) | at most 0.3 V | 0.088 V | fast_hot | extraction | `powerup`, `startup` |
| Model against transistors, settled `vref` | at most 3 mV | 0.896 mV at 35 C and 1.7 V or 50 C and 1.5 V (0.028 mV at the fitted point) | fast_hot | model and extraction, resistor TC restored | `model` |
| Model trim reach below and above code 10000 (own) | at least 5 mV | 5.26 mV | slow_cold | model's bit weights from held codes on the extraction, resistor TC restored | `reach` |
| Failed checks of the logic testbench | 0 | 0 | | RTL and model | `logic` |
| Unknown outputs of the logic after reset | 0 | 0 | | RTL | `logic` |
| Routing, DRC and antenna violations of `lt_cal` | 0 | 0 | | layout of `lt_cal` | `flow` |
| Setup slack, 5 % derate | at least 0 ns | 4997.7 ns | slow Liberty | layout of `lt_cal` | `flow` |
| Hold slack, 5 % derate | at least 0 ns | 0.194 ns | fast Liberty | layout of `lt_cal` | `flow` |

The supply current at fast_hot is above 400 nA: 419.2 nA in CI (418.8 nA in the earlier circuit that `tc_effect` ran on), and 468.8 nA with the resistor temperature coefficient restored, which is the better estimate of silicon. The specification binds the supply current at typical only, where it is 311.2 nA. The currents scale with temperature over R, so budget 470 nA for the analog macro of a hot, fast part. The leakage of `lt_cal` comes on top.

The supply rejection at 1 kHz is held at code 10000 in CI, where the two sides of the trim DAC carry equal currents and a supply dependence of its reference current cancels. Away from mid-scale it does not. At slow_cold a part that calibrates to code 10110, the top of the spread seen over mismatch, rejects 38.6 dB at 1 kHz, and 45.5 dB at code 01001, and at code 11111 33.1 dB (`signoff sim bench/records.toml psrr` after the amplifier's new load). The line regulation at the ends of the trim range was 2.03 mV at most on the earlier amplifier and was not run again.

The resistor temperature coefficient is restored only in the rows marked so. The other rows at 0 C and 70 C are computed with the resistors at their 25 C value, and the next section gives their error.

Over fixed-seed mismatch samples at slow_cold and fast_hot (five power-ups and ten start-ups a corner, 20 us ramp, C1 at half supply), `vref` settled at 1.2151 to 1.2336 V, `ready` came 0.985 to 0.989 ms after the crossing, the residual stayed at or below 0.199 mV and the core started within 78.4 us.

## Extended supply range

In a power-sequencing domain the supply can sag below 1.62 V while a brown-out detector compares it against `vref`. The project holds its own rows down to 1.4 V. These figures come from the CI run of commit `105bcba` (`powerup`, `floor` and `sag` in `signoff/lowtide.toml`), on the extracted `lt_core`, `lt_amp` and `lt_start`.

| Figure | Limit (own) | Worst case | Corner | Run |
|---|---|---|---|---|
| Residual after a power-up to 1.4 V and a calibration there | at most 0.35 mV | 0.045 mV, code 10000 | slow_cold | `powerup` |
| Settled `vref` after that power-up | 1.14 to 1.26 V | 1.1997 V | fast_hot | `powerup` |
| `ready` after the 20 us ramp to 1.4 V ends | at most 2 ms | 0.985 ms | every corner | `powerup` |
| `vref` at 1.4 V against 1.8 V, code from a 1.8 V calibration held, resistor TC restored | at most 3 mV | 24.1 mV, missed (11.1 typical, 5.6 slow_cold) | fast_hot | `floor` |
| Largest move of `vref` through a sag from 1.8 V to 1.4 V and back, 1 ms each way and 1 ms at 1.4 V | at most 3 mV | 20.5 mV, missed (11.1 typical, 6.7 slow_cold) | fast_hot | `sag` |
| `ready` and the code through that sag | stay | stay | every corner | `sag` |

A part therefore calibrates and works at 1.4 V, but a part calibrated at 1.8 V reads low at 1.4 V, by up to 24 mV at fast_hot, because the output leg P3 has only 0.18 V across it there. The amplifier holds its offset within 0.03 mV from 1.8 to 1.4 V. Until the output leg is mended (`doc/notes/core_cascode.md`), budget that error in a detector that uses `vref` below 1.62 V.

The chip's power-on reset must release below the lowest supply at which you use the reference, and assert above the supply at which the core stops (about 1.2 V). If it asserts during a sag, `lt_cal` resets the code to 10000 and calibrates again when the reset is released. The power-up benches release reset 50 us after the ramp passes the threshold `vpor` (1.55 V in the specified range, 1.35 V for the power-ups to 1.4 V), and the sag bench holds it released.

## Power-up and calibration

The clock must run from power-up, and `rst_n` is released by the chip's power-on reset. The benches release it 50 us after the supply crosses 1.55 V. The sequence then runs in clock periods of 10 us.

| Step | Periods | Analog state |
|---|---|---|
| Wait for `core_ok` high on four edges in a row | 4 or more | loop closed, code 10000 |
| Settle | 16 | loop closed |
| Five decisions, MSB first | 5 × 8 | `cal` high in periods 2 to 5 of each: amplifier as comparator, `vg` held |
| Reclose | 32 | `cal` low, loop closed on the final code |
| Ready | held | `ready` high, code held, clock gated |

`ready` rises on the 94th clock edge after the later of the `core_ok` rise and the `rst_n` release. The core starts within 72.0 us after the supply crosses 1.62 V, and `ready` follows about 0.99 ms after the crossing. While `cal` is high, the trim DAC adds half a step to the comparison, so the code found is within one step of the null, and in most parts the nearest code. Over 40 mismatch samples at typical (seed 71, `trim` in `signoff/lowtide.toml`), 6 residuals lay above 0.175 mV, half the nominal step, and the largest reached 0.237 mV at the input (`residual_half_step` on the pending list). Any release of `rst_n` calibrates again.

The comparator must settle within four periods (40 us) after `cal` rises. The logic testbench shows the right code with a comparator delay of 39 us, and code 00000 with 41 us.

## Noise

The noise figures are estimates from ngspice's `.noise` at one operating point. ngspice has no periodic noise analysis and its devices are silent in transient, so neither the closed loop through power-up nor the clocked comparator is simulated with noise. ngspice also treats the body of `res_xhigh_po` as silent, and the noise bench adds the thermal noise of each resistor string back.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Output noise density at 10 Hz | 18.7 uV/rtHz | 18.0 uV/rtHz | 19.8 uV/rtHz |
| Output noise density at 1 kHz | 4.88 uV/rtHz | 4.89 uV/rtHz | 4.93 uV/rtHz |
| Output noise density at 100 kHz | 126 nV/rtHz | 95 nV/rtHz | 178 nV/rtHz |
| Output noise, 0.1 to 10 Hz | 107 uV rms | 103 uV rms | 113 uV rms |
| Output noise, 10 Hz to 100 kHz | 523 uV rms | 471 uV rms | 595 uV rms |
| Comparator noise at the input during calibration, 0.1 Hz to 12.5 kHz | 41.4 uV rms | 41.6 uV rms | 41.7 uV rms |
| Chance that noise flips the last decision at the nominal residual | 7e-5 | 2e-5 | 5e-6 |

The error amplifier's input pair gives most of the output noise (87 % of the power from 0.1 to 10 Hz, mostly flicker noise), and the loop refers it to `vref` with the same gain of about 11 that it gives the offset. If your load needs less noise above a few hundred hertz, add capacitance on `vref`, which forms a low-pass filter with its source resistance of about 15 MOhm (about 1 kHz with 10 pF), or buffer it. This was not simulated.

The comparator averages its input over the 40 us window in which `cal` is high, so its noise is integrated up to 12.5 kHz. Against half a step (about 180 uV at the input), a decision that lies 3 sigma or more from its threshold flips with a chance under 0.14 %, and a flipped part still ends within half a step plus 3 sigma (0.31 mV) of the null. These came from `signoff sim bench/records.toml noise` and `noise_cmp` at each corner (`doc/notes/noise.md`).

## Resistor temperature coefficient

ngspice keeps the body of `res_xhigh_po` at its 25 C value at every temperature. The `tempco`, `trimstep`, `floor`, `reach` and `model` benches restore the kit's coefficient (tc1 = −1.47e-3 − 5e-7 × Rs at the corner's sheet resistance, tc2 = 2.7e-6) by scaling every resistor length in their copy of the netlist. The other benches do not, and the `tc_effect` command (`bench/records.toml`, outside CI) measures what that leaves out at the two corners.

| Figure | Corner | CI bench | TC restored |
|---|---|---|---|
| Supply current after `ready` | fast_hot | 418.8 nA | 468.8 nA |
| | slow_cold | 244.3 nA | 228.1 nA |
| Core start-up time | fast_hot | 50.8 us | 45.1 us |
| | slow_cold | 81.5 us | 85.0 us |
| Phase margin | fast_hot | 72.2 deg | 71.5 deg |
| | slow_cold | 79.4 deg | 79.8 deg |
| Settled `vref` | fast_hot | 1.2197 V | 1.2227 V |
| | slow_cold | 1.2265 V | 1.2251 V |

No verdict changes. At typical every figure moves by under 0.5 %. `doc/notes/resistor_tc.md` gives the runs.

## Area

| Block | Area | Source |
|---|---|---|
| `lt_core` | 18,184 um² (162.6 × 111.9 um) | drawn |
| `lt_amp` | 20,137 um² | drawn |
| `lt_start` | 980 um² (25.9 × 38.0 um) | drawn |
| `lt_cal` | 3,600 um² (60 × 60 um die, 1,189 um² of cells) | the OpenROAD flow |
| `lt_trim` | about 40,000 um² | estimate, not drawn |
| `lt_vout`, `lt_ctrl` | about 1,000 um² together | estimate, not drawn |

`lt_trim`, `lt_vout` and `lt_ctrl` are not drawn. Their estimates are the device areas of their netlists with room for spacing, and `lt_trim` is dominated by the 46.6 MOhm follower resistor (20 strips of 740 um of `res_xhigh_po`). The whole IP is then about 0.085 mm².

## Behavioural model

`model/lowtide.sv` is a real-number SystemVerilog model for chip-level simulation. It runs in Icarus Verilog (`iverilog -g2012`) and lints clean in Verilator. It has the supply, `vref`, the clock, reset, `ready`, `cal` and `trim` as ports and a `temperature` input, and it instances the real `rtl/lt_cal.sv`, so the calibration timing and the code follow the same clock edges as the silicon.

```
iverilog -g2012 -o run.vvp your_tb.sv model/lowtide.sv rtl/lt_cal.sv
vvp -n run.vvp
```

Its defaults are the fit at typical. For another corner, take `model_parameters.svh` from the run folder of `signoff sim signoff/lowtide.toml model --corner NAME` and paste it into the parameter list of your instance. The model covers `vref` against temperature, supply and trim code, the start-up delay after the supply crosses 1.62 V and the calibration timing. It has no noise, no supply rejection, no start-up circuit states and no supply current. `doc/notes/model.md` gives its equations and parameters.

## Plots

The plots below were drawn by `make plots` (`doc/plots.py`) from the folder that the same CI run left in `build/signoff/lowtide`. `make plots` installs matplotlib with pip.

![Vref over temperature at the three corners, calibrated, resistor TC restored (tempco)](vref_temperature.png)

![Vref over supply from the falling supply ramp, code 10000 (line)](vref_supply.png)

![Power-up at typical with a 1 ms ramp, showing vdd, vref and ready (powerup)](powerup.png)

![Vref over the 20 mismatch samples at typical, before and after calibration (trim)](vref_mismatch.png)

![Loop gain and phase at the three corners (loop)](loop_gain.png)

The drawn blocks are in `lt_core.png`, `lt_amp.png` and `lt_start.png`, drawn by `make pictures` from their layouts.

![lt_core layout](lt_core.png)

![lt_amp layout](lt_amp.png)

![lt_start layout](lt_start.png)
