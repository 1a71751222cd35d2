# Amplifier offset at a 1.4 V supply

The first stage of `lt_amp` has a PMOS mirror load of 10/4 a side and a second stage of four copies of the same 10/4 device. The load's source-gate voltage at 20 nA is about 0.89 V at typical, 0.96 V at slow_cold and 0.79 V at fast_hot, so `itn` sits about 0.45 V above ground even at a 1.4 V supply at slow_cold. The input pair then keeps more than 0.2 V across it, the DAC's unit cascodes keep 0.14 V or more across them (the unit drains stay at 0.31 V), and the input offset that calibration set at 1.8 V holds down to 1.4 V within 0.03 mV. The second stage runs at four times the load current in four times its width, so `itp` sits within 30 mV of `itn` at every corner and both halves of the pair see nearly the same drain voltage.

The held-code shift in `vref` that remains at 1.4 V (5.4 to 24.6 mV) comes from the output leg P3 in `lt_core`, which has only about 0.18 V across it at that supply, and from the core mirror. It is not part of this note.

## Where the shift came from

The `floor` bench calibrates at 1.8 V, holds the code, and settles the whole circuit at 1.8 V and at the floor supply. `vin_shift_mv` is the change of `vb − va` between the two. To split it between the amplifier and the DAC, the bench's held-code power-up (`bench/tempco_point.sp` with the resistor TC restored) was run twice more at each corner in scratch decks with the schematics:

- with 0 V sources in series with the DAC's outputs to `itn` and `itp`, which reads the DAC's currents at both supplies;
- with the DAC replaced by two ideal DC sinks at its 1.8 V currents, which leaves the amplifier's share alone.

The difference of the two is the DAC's share. These decks are analysis only and are not kept in the project.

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

The 2/40 load, drawn as five 2/8 devices in series with their bodies on `vdd`, needs about 1.10 V (typical) and 1.13 V (slow_cold) of source-gate voltage, and `itn` is the supply less that. `itp` sat about 45 mV higher than `itn` because the second stage ran at a lower current density than the load. With 55 to 150 mV across it, a pair device's current depends strongly on its drain voltage, so the side at the higher drain carries more, and the loop moves `vb − va` to rebalance it. The DAC's unit cascodes had only about 14 mV across them at typical, but both sides lost current alike and their difference moved by no more than 10 pA, about 0.01 mV at the input.

## What was changed

Only `lt_amp` changed. The tail, the input pair, the bias leg (XMP, the 10 MOhm resistor and XMN), the sink, the pull-up limit and the Miller network are as before, so `vg`, the bias current (`bias_ratio` 0.51 to 0.53 at both supplies) and the core current stay where they were.

| Devices | Before | After | Reason |
|---|---|---|---|
| Load XML, XMR | 2/8 five in series a side (2/40) | one 10/4 a side | Source-gate voltage about 0.2 V lower, from the 50 times higher W/L, the shorter channel's lower threshold and no body effect in a stack |
| Second stage XMC1 to XMC4 | four stacks of two 2/8 (W/L 0.5) | four 10/4 (W/L 10) | Same device and current density as the load, so `itp` tracks `itn` |

In the layout the load and two second-stage units sit in column 4 with MP, and the other two units below the limit stacks in column 5. Their `cs` tracks face each other across the gap between the columns and are joined by one metal2 bar. The block shrank from 105.0 × 192.3 µm to 105.0 × 183.8 µm (19,297 µm² as signoff reports it), because the column of long stacks was the tallest.

The input pair was left alone. The trim step is the DAC's unit current over the pair's gm, and the DAC's reference was weighted to track that gm over temperature, so a new pair would have needed a new weighting.

## Results

Figures on the schematic come from `signoff sim signoff/lowtide.toml BENCH --corner CORNER --schematic`, and those on the extraction from the same command without `--schematic`, in which `lt_core`, `lt_amp` and `lt_start` are their extracted layouts. The `floor` rows add `--at vfloor=1.4`.

| Figure | typical | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|
| `vin_shift_mv` at 1.4 V (before: −0.774, −2.143, −0.334) | 0.0225 | 0.0263 | 0.0213 | extraction and schematic alike |
| First stage and DAC shares (scratch split, code 10000) | 0.015, 0.008 | 0.019, 0.007 | 0.015, 0.006 | schematic |
| Calibrated code at 1.8 V (`floor`) | 10000 | 10000 | 10000 | extraction |
| Held-code `vref` shift at 1.4 V, `floor_shift_mv` (before: 16.7, 25.1, 25.4) | 11.21 | 5.39 | 24.55 | extraction |
| `bias_ratio` at 1.8 V and 1.4 V (before: 0.520, 0.510, 0.533 at 1.8 V) | 0.5192, 0.5185 | 0.5097, 0.5088 | 0.5314, 0.5307 | extraction |
| Calibrated code in `powerup` at 1.4 V | 10000 | 10000 | not run | schematic |
| Phase margin (`loop`, before: 76.1, 79.4, 72.2 deg) | 84.89 deg | 86.54 deg | 83.44 deg | extraction |
| DC loop gain (`loop`) | 77.1 dB | 75.5 dB | 78.4 dB | extraction |
| PSRR at 1 kHz (`psrr`, before: 47.8, 40.5, 52.2 dB) | 55.1 dB | 48.3 dB | 61.7 dB | extraction |
| Line regulation (`line`, before: up to 1.20 mV) | 0.233 mV | 0.258 mV | 0.252 mV | schematic |
| Trim step at 27 C and its drift (`trimstep`) | 0.3443 mV, 0.87 % | 0.3385 mV, 0.65 % | 0.3483 mV, 1.11 % | schematic |
| Trim reach (`model`, before 5.24 mV) | not run | 5.240 mV | not run | schematic |
| Latch recovery (`latch`), core ratio and `vref` | not run | 1.0465, 1.2279 V | 1.0413, 1.2216 V | schematic at slow_cold, extraction at fast_hot |
| Slowest core start (`startup`, before 81.5 us at slow_cold) | 82.0 us | 101.0 us | 62.4 us | schematic |

At typical on the schematic, `powerup` gave 311.52 nA after ready (311.1 nA before), code 10000 and a residual of 0.138 mV at 1.8 V, and 307.19 nA, code 10000 and 0.160 mV at 1.4 V (`--at vdd=1.4`). At slow_cold and 1.4 V it gave code 10000 and 0.140 mV. On the circuit before the change a calibration at 1.4 V had picked codes 10011 (typical) and 11001 (slow_cold) against 10001 at 1.8 V.

The second stage's gm is 1.64 uS at typical (four devices of 0.41 uS at 23 nA each, operating point of the `loop` deck on the schematic), so 1/gm2 is 0.61 MOhm against an Rz of 2.5 MOhm.

`signoff run signoff/lt_amp.toml` passes: DRC and LVS clean, and the phase margin on the extracted amplifier is 85.34 deg (typical), 86.98 deg (slow_cold) and 83.89 deg (fast_hot).

## Attempts

| Attempt | Load, second stage | Result | Verdict |
|---|---|---|---|
| 1 | one 20/4 a side, four 20/4 | Scratch split at code 10001: 0.010 (typical), 0.009 (slow_cold) and 0.012 mV (fast_hot), with less than 0.005 mV of it in the DAC. The `loop` operating point at slow_cold, run by hand with the bench's seeds, failed gmin and source stepping | Dropped for the operating point |
| 2 | four 5/4 a side, sixteen 5/4 | `floor` typical on the schematic: `vin_shift_mv` 0.0153, code 10000. `loop` 82.3 deg (typical), 81.0 deg (fast_hot). `powerup` typical 311.51 nA, residual 0.134 mV. `loop` and `psrr` at slow_cold settled in a false state (drop ratio 0.646, `vref` 0.980 V, 25.0 dB) | Dropped for the operating point |
| 3 | four 5/4 a side, four or six 5/4 | The `loop` operating point at slow_cold converges with four or six, and fails with eight or twelve as with sixteen. `itp` sits 67 to 89 mV below `itn` at 1.4 V, and the scratch split at code 10000 and slow_cold gives 0.212 mV (four) and 0.141 mV (six) | Dropped, the shift is at or above the 0.15 mV aim |
| 4 | one 10/4 a side, four 10/4 | The results above | Adopted |

The false state of attempt 2 is not a DC solution. In the `loop` and `psrr` decks at slow_cold the operating point failed gmin and source stepping, and ngspice's fallback transient ended with `itn` at 1.46 V and the DAC's `nref` at 0.10 V. Seeding every node from a settled transient made the same operating point converge directly to the working point (drop ratio 1.046). Seeding `va` and `vb` at 0.69 V, their slow_cold level, together with `itn` and `itp` at `vdd` − 0.9 V was enough. Either pair of seeds alone was not, nor were `itn`, `itp` and the DAC's `fs`, `pc`, `pl` and `nref` together. The decks seed `va` and `vb` at 0.64 V, the typical level, at every corner, and `itn` and `itp` at `vdd` − 1.1 V, where the 2/40 load put them. Whether the default seeds converge turned on small changes: a 10/4 load with four 10/4 in the second stage converges, the same W/L built from 5/4 units (two a side, eight in the second stage) does not, and 10/8 units (two a side, eight in the second stage) converge again. The adopted design converges in `loop`, `psrr` and `line` at all three corners with the decks as they are, but the margin is not known. If a later change to the core or the DAC brings the false state back, seed `va` and `vb` at each corner's level in `bench/loop.sp` and `bench/psrr.sp` (0.64 V typical, 0.69 V slow_cold, 0.56 V fast_hot), and `itn` and `itp` at `{vdd-0.9}` in place of `{vdd-1.1}`.

## Not run

On the adopted design these were not run: `trim`, `tempco`, `repower`, `discharge`, the noise records, the crossing corners, the planted faults and the whole `signoff run signoff/lowtide.toml`. `model` ran at slow_cold only, and `powerup` at slow_cold and fast_hot at 1.8 V was not run. The mismatch samples of `powerup` and `startup` ran on the extraction at typical only, see below.
