# Supply rejection at 1 kHz

The stretch row `psrr_1khz` asks for at least 40 dB from the supply to `vref` at 1 kHz at every corner. The design as it stands gives 45.18 dB at typical and 48.54 dB at fast_hot, but 39.47 dB at slow_cold. This note records how the miss arises and three changes that were tried on copies of the design. The third, the DAC cascodes on `vb`, is now part of the IP.

Every figure below comes from `signoff sim -j 1 signoff/lowtide.toml BENCH --corner CORNER`, run inside a copy of the project in which `lt_core`, `lt_amp` and `lt_start` are simulated from their extraction, unless the row says that it comes from ngspice. Those ngspice runs use the slow_cold `psrr` deck that signoff writes, with its control block or its extracted cells edited by hand, and they serve analysis only.

## How the supply reaches vref

At slow_cold the bench reads 10.18 + 3.03j mV of `vref` for each volt of supply ripple at 1 kHz, and 6.34 mV/V at 10 Hz (43.95 dB, ngspice). The low-frequency floor is set by the loop gain, about 75 dB at slow_cold (`loop` bench). At 1 kHz the loop gain is only about 18 dB, and the rest of the rejection comes from the amplifier output, which follows the supply through Cc above the dominant pole.

The mirror gates already follow the supply closely. At 1 kHz `vg` moves by 0.9986 V/V, so the source-gate ripple of the mirror is only 1.5 mV/V (ngspice). What matters instead is any current that the supply drives into `va` or `vb`, because the amplifier cannot tell it from a core error. The transfer from a current into each node to `vref` at 1 kHz was found by AC current injection (ngspice):

| Node | vref per injected current at 1 kHz |
|---|---|
| `va` | 7.05 - 1.78j MOhm |
| `vb` | -21.7 + 5.48j MOhm |
| `vg` | -0.37 - 0.90j MOhm |

A current into `vb` moves `vb - va` about 1 + ln 8 times as far as the same current into `va`, with the opposite sign, because `vb` sees R1 in series with Q8.

The largest such current comes from the trim DAC. The follower (128/0.5, gate on `va`) has its drain on `pc`, and the unit cascodes (66 um in all, gates on `va`) have their drains on nodes that follow `itp` and `itn`. Both ride on the supply, and their overlap capacitance puts 0.29 nA/V into `va` at 1 kHz, about 46 fF in all. That alone is worth 0.55 + 2.05j mV/V of `vref`. A test deck that held the follower's drain at its DC level gave 40.33 dB (ngspice). One that drove the cascode gates from a buffered copy of `va` gave 39.77 dB (ngspice). Neither is a circuit, but together they locate the coupling.

## Attempt 1: a capacitor from vg to the supply

Four 25 um units of `cap_mim_m3_1` (about 5 pF) were placed in `lt_ctrl` from `vg` to `vdd`, with the bottom plate on `vdd`. The idea is that the mirror gates then follow the supply above the loop's bandwidth without help from the amplifier.

The analysis above predicts no gain. The capacitor carries only jwC times the source-gate ripple, which is already 1.5 mV/V at 1 kHz, and against the output impedance of the amplifier it would need hundreds of picofarads to matter. It also loads the loop.

| Run | Result |
|---|---|
| `psrr` at slow_cold | 39.43 dB (39.47 dB before) |
| ngspice, one 25 um unit (1.2 pF) | 39.46 dB |

Verdict: no improvement, as predicted. Nothing else was run for this attempt.

## Attempt 2: a smaller Miller capacitor

Cc was cut from four 25 um units to three. The loop gain at 1 kHz rises by about 20 log(4/3) = 2.5 dB, so the part of the ripple that the loop suppresses should shrink by about a quarter. The part that enters at the amplifier input, such as the DAC's coupling into `va`, does not change.

| Run | Result |
|---|---|
| ngspice, one Cc unit removed from the extracted `lt_amp` | 40.58 dB (9.11 + 2.10j mV/V) |
| ngspice, two Cc units removed | 41.73 dB |

`lt_amp` is a drawn block, so the layout script had to draw three units. A column of three (`nx 1 ny 3`) left the lowest unit unconnected and `cc1` open to Rz in `signoff extract signoff/lt_amp.toml lt_amp`, even with the straps placed from the generated cell's measured outline. A row of three, shifted left to clear the resistor array, gave 79 DRC errors in Magic and shorted the ports to the substrate net. LVS never matched, so no sign-off figure exists for this attempt.

Verdict: not finished. The ngspice figure says that it would pass at slow_cold, but it would also lower the phase margin by raising the unity-gain frequency by about a third. Not run: every sign-off bench, the `loop` bench in particular.

## Attempt 3: unit cascode gates on vb

The gates of the DAC's unit cascodes (`XMK0` to `XMK4`, `XMKC` and `XMKH`) were moved from `va` to `vb`. The loop holds `vb` at `va` within a millivolt, so every unit drain still sits near 0.31 V. `lt_trim` gains a `vb` port, and the top level and the `loop` bench, which instantiates the blocks itself, pass `vb` to it.

The overlap charge of the follower (128 um) still goes into `va`, and that of the cascodes (66 um) now goes into `vb`. Weighted by the transfer above, 66 um on `vb` acts like about 200 um on `va` with the opposite sign, so the net coupling falls to roughly 60 % of the present one with its sign reversed. The expected result at slow_cold is about 40.6 dB. Both sets of devices are the same `nfet_01v8` at L = 0.5 with drains that follow the supply, so the cancellation should hold over process and temperature.

| Bench and corner | Before | After |
|---|---|---|
| `psrr` slow_cold | 39.47 dB | 40.49 dB |
| `psrr` typical | 45.18 dB | 47.81 dB |
| `psrr` fast_hot | 48.54 dB | 52.20 dB |
| `loop` slow_cold, phase margin | 80.23 deg at 7.96 kHz | 79.43 deg at 7.97 kHz |
| `loop` typical, phase margin | 76.96 deg at 9.81 kHz | 76.10 deg at 9.81 kHz |
| `loop` fast_hot, phase margin | 73.10 deg at 12.13 kHz | 72.17 deg at 12.13 kHz |
| `startup` slow_cold, longest start (nominal, mismatch) | 80.5 us, 86.0 us | 81.5 us, 86.7 us |
| `startup` fast_hot, longest start (nominal, mismatch) | 51.4 us, 53.5 us | 51.4 us, 53.1 us |
| `line` slow_cold | 1.199 mV | 1.2 mV |

The DC loop gain is unchanged at every corner (75.10, 76.66 and 77.79 dB). Every guard row of these runs was met, with the same drop ratios and Vref as before (1.0366 and 1.2228 V at slow_cold, 1.0353 and 1.2211 V at typical, 1.0324 and 1.2158 V at fast_hot). The start-up rail excursion stayed at 0.056 V (slow_cold) and 0.089 V (fast_hot). The start at slow_cold is about 1 us later, against a limit of 500 us.

The change costs 0.8 to 0.9 deg of phase margin at every corner, against a limit of 50 deg, because the cascodes' gate capacitance now loads `vb`, which has the higher impedance of the two inputs.

Note that the margin over 40 dB at slow_cold is 0.49 dB, and that it rests on parasitic overlap capacitance in a block that has no layout yet. The wiring of a drawn `lt_trim` will add coupling to `va` and `vb` of its own, and the figure must be checked again on the extraction. A variant with only `XMK4` on `vb` was also tried in ngspice. At slow_cold its operating point settled with `itn` at 1.34 V and `nref` at 0.11 V, a false state of the DAC reference that the bench's seeds did not prevent, so the full set was kept.

Verdict: meets `psrr_1khz` at the three corners run, and adopted. The copy did not run `trim`, `powerup`, `repower`, `trimstep`, `tempco`, `model`, `latch`, `discharge`, the noise bench, the crossing corners or the planted faults. After adoption the whole of `.ci/run` ran them at the three corners, and the crossing corners were not run again.

## Away from code 10000

The `psrr` bench holds code 10000, where both sides of the DAC carry 16 units. A supply dependence of the DAC's reference current is then common mode and the amplifier's load rejects it. At any other code it is not. The `line` and `psrr` decks take the held code as the parameter `code`, and `bench/records.toml` runs them at other codes, with the cascodes on `vb`:

| Bench | Code | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| `psrr` at 1 kHz | 01001 | 45.9 dB | 40.8 dB | 48.5 dB |
| | 10110 | 41.1 dB | 36.6 dB | 44.4 dB |
| `line`, 1.62 to 1.98 V | 00000 | 0.65 mV | 0.61 mV | 0.60 mV |
| | 11111 | 1.88 mV | 2.03 mV | 1.97 mV |

Codes 01001 and 10110 are the ends of the calibrated spread over the 20 `trim` samples at typical. The line regulation stays inside its 3 mV at both ends of the range, but the stretch figure of 40 dB is missed at slow_cold for parts that calibrate above mid-scale. With code 00000 held, the `psrr` operating point settled in a false state (`vref` 1.32 V, drop ratio 1.24) that its guards did not catch, so that code is not in the record. A deck with fixed resistors to code 00000 gave 35.0 dB at slow_cold at the right working point (`vref` 1.162 V). These came from `signoff sim bench/records.toml psrr --corner NAME` and `signoff sim bench/records.toml line --corner NAME`.

