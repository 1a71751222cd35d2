# Amplifier offset at a 1.4 V supply

The first stage of `lt_amp` has a PMOS mirror load of 10/8 a side, and the second stage is four 14/8 devices. The load's source-gate voltage at 20 nA is about 0.93 V at typical, 1.00 V at slow_cold and 0.84 V at fast_hot, so `itn` stays about 0.4 V above ground at a 1.4 V supply even at slow_cold. The input pair then keeps about 0.19 V across it, the DAC's unit cascodes keep their unit drains at 0.31 V, and the input offset that calibration sets at 1.8 V holds within 0.04 mV down to 1.4 V. The second stage runs at four times the load current in 5.6 times its width, so `itp` sits near `itn` and both halves of the pair see nearly one drain voltage. The width is chosen so that the offset left at code 10000 sits near the middle of that code at every corner (−0.03 to +0.06 mV against a half step of 0.18 mV).

The held-code shift in `vref` that remains at 1.4 V (5.6 to 24.1 mV) comes from the output leg P3 in `lt_core`, which has only about 0.18 V across it at that supply, and is not part of this note.

## Where the shift came from

The `floor` bench calibrates at 1.8 V, holds the code, and settles the whole circuit at 1.8 V and at the floor supply. `vin_shift_mv` is the change of `vb − va` between the two. To split it between the amplifier and the DAC, the bench's held-code power-up (`bench/tempco_point.sp` with the resistor TC restored) was run twice more at each corner in scratch decks on the schematics:

- with 0 V sources in series with the DAC's outputs to `itn` and `itp`, which reads the DAC's currents at both supplies;
- with the DAC replaced by two ideal DC sinks at its 1.8 V currents, which leaves the amplifier's share alone.

The difference of the two is the DAC's share. These decks serve analysis only and are not kept in the project.

Circuit before the change (2/40 load, second stage of four 2/16 stacks), code 10001 held, the code that every corner calibrated to at 1.8 V:

| Corner | `vin_shift_mv` | First stage | DAC | Change of the DAC's difference current |
|---|---|---|---|---|
| typical | −0.774 | −0.765 | −0.009 | −8.2 pA |
| slow_cold | −2.144 | −2.142 | −0.002 | −10.1 pA |
| fast_hot | −0.334 | −0.330 | −0.004 | −4.3 pA |

The first stage carries the whole shift. At 1.4 V the input pair is out of saturation:

| Corner | `itn` at 1.4 V | `itp` at 1.4 V | `tail` at 1.4 V | Pair drain-source, `itn` side |
|---|---|---|---|---|
| typical | 0.301 V | 0.348 V | 0.209 V | 92 mV |
| slow_cold | 0.272 V | 0.315 V | 0.217 V | 55 mV |
| fast_hot | 0.339 V | 0.395 V | 0.186 V | 153 mV |

The 2/40 load, drawn as five 2/8 devices in series with their bodies on `vdd`, needs about 1.10 V (typical) and 1.13 V (slow_cold) of source-gate voltage, and `itn` is the supply less that. `itp` sat about 45 mV above `itn` because the second stage ran at a lower current density than the load. With 55 to 150 mV across it, a pair device's current depends strongly on its drain voltage, so the side at the higher drain carries more and the loop moves `vb − va` to rebalance it. The DAC's unit cascodes had only about 14 mV across them at typical (unit drains at 0.287 V), but both sides lost current alike and their difference moved by no more than 10 pA, about 0.01 mV at the input.

## What was changed

Only `lt_amp` changed. The tail, the input pair, the bias leg (XMP, the 10 MOhm resistor and XMN), the sink, the pull-up limit and the Miller network are as before, so `vg`, the bias current and the core current stay where they were. `lt_trim` was not changed, because its share of the shift was below 0.01 mV.

| Devices | Before | After | Reason |
|---|---|---|---|
| Load XML, XMR | 2/8 five in series a side (2/40) | one 10/8 a side | Source-gate voltage about 0.15 V lower, from the 25 times higher W/L and no body effect in a stack. The gate area (80 um²) is unchanged |
| Second stage XMC1 to XMC4 | four stacks of two 2/8 (W/L 0.5) | four 14/8 (W/L 7) | Same channel length and about the same current density as the load, so `itp` tracks `itn`. The extra 40 % of width centres the offset left at code 10000 |

The input pair was left alone. The trim step is the DAC's unit current over the pair's gm, and the DAC's reference was weighted to track that gm over temperature, so a new pair would have needed a new weighting.

In the layout the load and two second-stage devices sit in column 4 above MP, and the other two below the limit stacks in column 5. The two `cs` tracks face each other across the gap between the columns and are joined by one metal2 bar. The block is 105.0 × 191.8 um (20,137 um² as signoff reports it, against 20,193 um² before).

## Results

Every figure comes from `signoff sim signoff/lowtide.toml BENCH --corner CORNER`, in which `lt_core`, `lt_amp` and `lt_start` are their extracted layouts, unless the row says otherwise. The `floor` rows add `--at vfloor=1.4`.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `vin_shift_mv` at 1.4 V (before: −0.774, −2.143, −0.334) | −0.0232 (deck rerun by hand, see below) | −0.0321 | −0.0149 |
| First stage and DAC shares of it (scratch split, schematic, code 10000) | −0.031, +0.008 | −0.042, +0.010 | −0.021, +0.006 |
| Offset left at code 10000 at the corner's supply (scratch, schematic) | +0.007 mV | −0.032 mV | +0.063 mV |
| Calibrated code at 1.8 V (`floor`) | 10000 | 10000 | 10000 |
| `floor_shift_mv` (before: 16.7, 25.1, 25.4) | 11.09 (by hand) | 5.63 | 24.09 |
| `bias_ratio` at 1.8 V and 1.4 V (before: 0.520, 0.510, 0.533 at 1.8 V) | 0.5201, 0.5196 | 0.5106, 0.5101 | 0.5322, 0.5317 |
| Phase margin, `loop` (before: 76.1, 79.4, 72.2 deg) | 76.59 deg | 79.19 deg | 74.11 deg |
| DC loop gain, `loop` (before: 76.7, 75.1, 77.8 dB) | 71.9 dB | 71.0 dB | 72.5 dB |
| PSRR at 1 kHz, `psrr` (before: 47.8, 40.5, 52.2 dB) | 51.58 dB | 45.81 dB | 56.99 dB |
| Line regulation, `line` (before: up to 1.20 mV) | 0.522 mV | 0.577 mV | 0.523 mV |
| Trim step at 27 C and its drift, `trimstep` | 0.3446 mV, 0.86 % | 0.3389 mV, 0.65 % | 0.3486 mV, 1.11 % |
| Model against transistors and trim reach, `model` | 0.0003 mV, 5.303 mV | 0.0104 mV, 5.239 mV | 0.0155 mV, 5.324 mV |
| Latch recovery, `latch`: drop ratio and `vref` | not run | 1.0436, 1.2264 V | 1.0392, 1.2202 V |
| Slowest core start, `startup` (before: 81.5 us at slow_cold) | 58.4 us | 74.1 us | 46.2 us |
| Core start over ten mismatch samples, `startup` | 55.1 to 63.4 us | 69.4 to 80.8 us | 42.9 to 49.9 us |

`powerup` at typical gave 311.09 nA after ready (311.1 nA before), code 10000 and a residual of 0.006 mV. Its five mismatch samples calibrated to codes 10000 to 10110 with residuals of 0.029 to 0.168 mV and `vref` of 1.2151 to 1.2335 V. `model` found code 10000 on the transistors at all three corners. Every row of the runs in this table was met except `floor_held_shift`, whose 3 mV limit the output leg misses.

`signoff run signoff/lt_amp.toml` passes: DRC and LVS are clean, and the phase margin on the extracted amplifier in that configuration is 77.12 deg (typical), 79.71 deg (slow_cold) and 74.64 deg (fast_hot). With 10/8 second-stage devices the second stage's gm was 1.61 uS at typical (operating point of the `loop` deck on the schematic), so 1/gm2 was 0.62 MOhm against an Rz of 2.5 MOhm. It was not measured again at 14/8.

## Calibration at 1.4 V

`signoff sim signoff/lowtide.toml powerup --corner C --at vdd=1.4 --samples 0` calibrates at 1.4 V. It picked code 01111 at typical and at slow_cold, one step below the 10000 found at 1.8 V, with a residual of 0.352 mV (typical) and 0.374 mV (slow_cold), so the calibration at 1.4 V ends just over one step from zero. On the circuit before the change the same calibration had picked 10011 (typical) and 11001 (slow_cold) against 10001 at 1.8 V. The held offset moves by only 0.03 mV, so the error lies in the comparison itself. A likely cause, not yet checked, is the first stage's gain, which fell from 77 to 72 dB of loop gain with the 10/8 load. In calibration the comparator trips where `aout` crosses the readout's threshold near half the supply, well above the 0.24 V that the closed loop holds at 1.4 V, and a lower first-stage gain refers that difference to the input as a larger offset. With the 10/4 load of attempt 4 the same runs on the schematic picked 10000 at both corners (0.160 and 0.140 mV).

## Attempts

| Attempt | Load, second stage | Result | Verdict |
|---|---|---|---|
| 1 | one 20/4 a side, four 20/4 | Scratch split at code 10001: +0.010 (typical), +0.009 (slow_cold) and +0.012 mV (fast_hot), less than 0.005 mV of it in the DAC. The `loop` operating point at slow_cold, run by hand with the bench's seeds, failed gmin and source stepping | Dropped for the operating point |
| 2 | four 5/4 a side, sixteen 5/4 | `floor` at typical on the schematic: `vin_shift_mv` +0.0153. `loop` 82.3 deg (typical), 81.0 deg (fast_hot). `powerup` at typical 311.51 nA, residual 0.134 mV. `loop` and `psrr` at slow_cold settled in a false state (drop ratio 0.646, `vref` 0.980 V, 25.0 dB) | Dropped for the operating point |
| 3 | four 5/4 a side, four to twelve 5/4 | The `loop` operating point at slow_cold converges with four or six, and fails with eight or twelve as with sixteen. `itp` sits 67 to 89 mV below `itn` at 1.4 V, and the scratch split at code 10000 and slow_cold gives +0.212 mV (four) and +0.141 mV (six) | Dropped, the shift is at or above the 0.15 mV aim |
| 4 | one 10/4 a side, four 10/4 | `vin_shift_mv` +0.0225, +0.0263, +0.0213 and `loop` 84.9, 86.5, 83.4 deg (extraction). `psrr` 55.1, 48.3, 61.7 dB. Calibration at 1.4 V picked 10000 at typical and slow_cold (schematic). The five `powerup` mismatch samples at typical calibrated to codes 01010 to 11000 | Dropped, because the load's mismatch, which weak inversion refers to the input almost one to one, about doubled the raw offset spread |
| 5 | one 10/8 a side, four 10/8 | `vin_shift_mv` +0.0224, +0.0309, +0.0129 and `loop` 79.4, 81.9, 76.8 deg (extraction). Mismatch samples at codes 01110 to 10000. `model` at slow_cold missed its row: 3.42 mV, with the model at code 10000 and the transistors at 01111. The offset left at code 10000 was 0.186 mV against a half step of 0.179 mV, so the two sides of one decision threshold were 7 uV apart | Dropped for the model row |
| 6 | one 10/8 a side, four 14/8 | The results above | Adopted |

A second stage of four 12/8 devices was also tried in scratch. It moved the offset left at code 10000 to +0.055 mV at slow_cold but +0.157 mV at fast_hot, 22 uV from the threshold there.

## Operating-point hazard in `loop` and `psrr`

The false state of attempt 2 is not a DC solution. In the `loop` and `psrr` decks at slow_cold the operating point failed gmin and source stepping, and ngspice's fallback transient ended with `itn` at 1.46 V and the DAC's `nref` at 0.10 V. Seeding every node from a settled transient made the same operating point converge directly to the working point (drop ratio 1.046). Seeding `va` and `vb` at 0.69 V, their slow_cold level, together with `itn` and `itp` at `vdd` − 0.9 V was also enough. Either pair of seeds alone was not, nor were `itn`, `itp` and the DAC's `fs`, `pc`, `pl` and `nref` together. The decks seed `va` and `vb` at 0.64 V, the typical level, at every corner, and `itn` and `itp` at `vdd` − 1.1 V, where the 2/40 load put them. Whether the default seeds converge turned on small changes: a 10/4 load with four 10/4 in the second stage converges, the same W/L built from 5/4 units does not, and 10/8 units converge again. The adopted design converges in `loop`, `psrr` and `line` at all three corners with the decks as they are, but the margin is not known. If a later change brings the false state back, seed `va` and `vb` at each corner's level in `bench/loop.sp` and `bench/psrr.sp` (0.64 V typical, 0.69 V slow_cold, 0.56 V fast_hot), and `itn` and `itp` at `{vdd-0.9}`.

## Numerical false state in the held-code deck

With the adopted design, `floor` at typical stopped with "the core is not at its working point (drop ratio 8.9e-05, vref 0.006832 V)" in its 1.4 V run. The 20 us supply ramp took one time step from 17.88 to 17.98 us in which the solver landed in a false state: the inner nodes of the extracted Rz chain sat near −815 kV, where the voltage coefficient of the `res_xhigh_po` model makes the strip resistance negative, `itp` and `aout` rose above the supply, and the circuit drove 3.9 mA back into the supply. The state persisted to the end of the run with the core off. The same deck with the schematic `lt_amp`, or with the largest time step cut from 2 us to 1 us or 0.5 us, settles normally, and the 1 us run gives the figures marked "by hand" above (`vref` 1.21398 V, `vin_op_v` −0.016 mV, 9.2 s against 8.4 s of CPU). The 1.8 V run of the same bench and the 1.4 V runs at slow_cold and fast_hot were not affected. The hazard lies in the kit's resistor model and the deck's time step, not in the amplifier, and any change to the circuit moves the trajectory. Cutting the largest step of `bench/tempco_point.sp` to 1 us avoids it in this case.

## Not run

On the adopted design these were not run: `trim`, `tempco`, `repower`, `discharge`, `latch` at typical, `powerup` at slow_cold and fast_hot at 1.8 V (the `model` runs calibrated the transistors at all three corners), `powerup` at 1.4 V at fast_hot, the noise records, the crossing corners, the planted faults and the whole `signoff run signoff/lowtide.toml`. `floor` at typical passes only with the hand-edited deck described above.
