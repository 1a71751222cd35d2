# Comparator readout (lt_ctrl)

During a decision `cal` is high, the hold switch is open and the mirror gates `vg` float on their own capacitance at the level that the closed loop left them. The amplifier output `aout` starts from that same level and integrates the input offset for 40 µs. The readout in `lt_ctrl` compares `aout` with `vg`, so `cmp` changes exactly where the open-loop amplifier is balanced, which is the null that the closed loop will hold after `ready`.

## How it works

A PMOS pair (XRA on `aout`, XRB on `vg`) shares a tail XRT whose gate is on `vg`, behind the enable switch XRS driven by `cal_b`. An NMOS mirror (XRMD, XRMO) loads the pair, with its diode on the `aout` side, so the output `rdo` rises when `aout` is above `vg` and falls when it is below. `rdo` goes through a NAND with `cal` and an inverter to `cmp`, which is a full-swing logic level. `cmp` is high when `aout` is above `vg`, the same sense as before.

While `cal` is low, XRS is off and XRCL holds `rdo` at ground, so the NAND output is high and `cmp` is low. No device of the readout then has a path from `vdd` to `vss`, and the supply current after `ready` is unchanged. `rdo` starts from ground at every rise of `cal`, so a decision does not depend on the previous one.

Both inputs are gates only. The tail's gate adds 4 µm² and XRB 2 µm² to the gate area on `vg`, which is small against the core mirror. The tail has the same source-gate voltage as the core mirror, so the stage's bias scales with the core's over corners and supplies.

The threshold of the stage itself matters little. After 40 µs the open-loop amplifier has moved `aout` by about 2.4 V per mV of input offset, so a mismatch of several millivolts in the pair, or the difference between the stage's balance and the NAND's threshold divided by the stage's gain, is worth only a few microvolts at the amplifier input.

The earlier readout was the NAND alone with `aout` on its input. Its threshold (about 0.78 V at typical) followed about half the supply while `aout` started from `vg` (0.645 V at typical), which follows the supply minus a source-gate voltage. The gap between the two shifted the decision by up to about 0.05 mV at the amplifier input, and changed sign between corners, because at fast_hot `vg` (0.865 V) already lies above the NAND's threshold.

## Devices

| Devices | Size | Reason |
|---|---|---|
| XRS | `pfet_01v8` 0.42/0.5 | Enable switch, minimum size with low leakage after `ready` |
| XRT | `pfet_01v8` 0.5/8 | Tail on `vg`, the same size as the core-running detector's devices. W = 0.42 and W = 1 stop at ss at long lengths |
| XRA, XRB | `pfet_01v8` 1/2 | Mismatch of a few millivolts, worth a few microvolts at the input. Small overlap onto `aout` |
| XRMD, XRMO | `nfet_01v8` 1/2 | Mirror load, L = 2 for the stage's gain |
| XRCL | `nfet_01v8` 0.42/0.5 | Holds `rdo` low while `cal` is low |

The NAND, the output inverter, the trim drivers, the hold switch and the core-running detector are unchanged.

## Results

The threshold was measured by the scratch testbench of the trim note's residual section, with the code held at 17 and no mismatch. A current is injected into `itp`, the loop is closed for 280 µs, and one 40 µs comparison follows. The threshold is the closed-loop `vb − va`, with the half-step unit on, at which `cmp` changes at the end of the comparison. Zero is the ideal. With the new readout the flip was found by bisection on the injected current to within 0.005 mV. The earlier figures were interpolated from `aout` at the end of the window against the NAND's threshold, and at fast_hot the interpolation extends beyond the injected currents, since every run there read high.

| Corner | NAND alone | Pair on `vg` | `vg` during the window |
|---|---|---|---|
| typical | −0.037 mV | +0.011 mV | 0.645 V |
| fast_hot | +0.019 mV | +0.012 mV | 0.865 V |

The remaining +0.011 to +0.012 mV is the same at both corners. At the flip `aout` ends within a few millivolts of `vg`, and `vg` itself rises by 1.2 to 1.4 mV during the window.

The residual over mismatch was run with `signoff sim signoff/lowtide.toml trim --corner CORNER --samples N --seed S -j 2` on the schematic of `lt_ctrl` and `lt_trim`, before and after the change. The added devices shift part of the mismatch draw, so a seed does not give exactly the same parts in the two runs, and only the distributions compare.

| Corner | Seed, samples | Residual, NAND alone | Above 0.175 mV | Residual, pair on `vg` | Above 0.175 mV | Spread after calibration, after |
|---|---|---|---|---|---|---|
| typical | 71, 40 | 0.001 to 0.238 mV | 9 | 0.0006 to 0.237 mV | 6 | 0.533 % (0.495 % before) |
| slow_cold | 73, 10 | 0.033 to 0.169 mV | 0 | 0.032 to 0.197 mV | 2 | 0.421 % (0.436 % before) |
| fast_hot | 73, 10 | 0.028 to 0.222 mV | 2 | 0.029 to 0.179 mV | 1 | 0.428 % (0.452 % before) |

Most samples end at the same code and residual as before. Where the code changed at typical and slow_cold, it rose by one, as the move of the threshold there from negative to slightly positive predicts. At typical that lowered the residual of four samples (0.190 to 0.165 mV at the most) and raised it for two (0.167 to 0.218 mV at the most), and at slow_cold it raised two samples, from 0.160 and 0.169 to 0.197 and 0.193 mV. At fast_hot one sample fell by one code, from 0.222 to 0.146 mV. The largest residuals at typical (0.234 and 0.237 mV) did not move, so the readout's nominal bias does not set them. The readout therefore removes the corner-dependent bias but does not bring every residual within half a step. The remaining cases are limited by something that differs from part to part, which the nominal threshold does not show.

With the code found by the logic and no mismatch, `powerup --corner typical --samples 0` gives the same code (17), residual (0.0117 mV) and supply current after `ready` (311.217 nA, against 311.212 nA before) on both ramps and both start-up charges. At the supply floor, `powerup --corner slow_cold --samples 0 --at vdd=1.4 --at vpor=1.35` calibrates to code 25 with a residual of 0.106 mV and `vref` at 1.2198 V, with `ready` 0.945 to 0.985 ms after the crossing, and all 11 rows of that run are met. No run of the earlier readout at that point was repeated here.

## Caveats

- The readout is on the schematic with estimated wire loads. It is not drawn, and its area has not been estimated from a layout.
- The threshold was measured at typical and fast_hot only. The slow_cold figures above come from the residual over mismatch and the calibration at the 1.4 V floor.
- The `loop`, `noise_cmp` and crossing benches and a whole `signoff run` were not run with this readout. The readout's gate on `aout` is now one 1/2 device in place of the NAND's two 0.42/0.5 devices.
