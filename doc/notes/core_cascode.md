# Low-voltage cascode mirror in lt_core

At a 1.4 V supply the output leg P3 has only `vdd − vref`, about 0.18 V, across it, while P1 and P2 have about 0.8 V. P3 leaves saturation first, carries less current than the core legs, and `vref` falls with it (`supply_floor.md`). Two saturated devices do not fit under P3 at that supply, so the cascode is put on the other two legs: P1 and P2 drain through PMOS cascodes whose gates sit one device's Vsg below `vref`, so that their drains sit at about `vref` and the three legs see the same source-drain voltage at any supply.

The cascode mirror is not in the landed netlist. It was built and drawn on a branch of its own, and three cuts were run. None passed every row, so `lt_core` stays as it was and the floor rows that depend on it are on the pending list.

## The form

Each leg drains into a node (`p1d`, `p2d`) and from there through 27 parallel 2/2 PMOS units on `vcas`. 26 units feed `va` or `vb`, and the 27th unit of each leg feeds a tap node, the diode of an NMOS sink mirror. The sink's output draws one unit's current through XCR, one more 2/2 unit with its source on `vref` and its gate and drain on `vcas`. `vcas` then sits one unit's Vsg below `vref`. Each leg carries 27/26 of what reaches `va` and `vb`, and XCR takes the same share out of `vref`, so R2 still carries the current of R1. While the cascodes are off during a ramp, a start clamp (two small PMOS devices that sense `p1d` against `va` and `vref`, and an NMOS on `vcas`) pulls `vcas` to ground.

## Attempts

The figures come from `signoff sim signoff/lowtide.toml BENCH --corner C` in a merge of the landed circuit (new amplifier load, 2/6 DAC units, readout against `vg`) with the branch, on the extracted core, except where the table says otherwise.

| Attempt | Change | Result |
|---|---|---|
| 1 | Cascodes and XCR in the mirror's `vdd` n-well, 2/1 clamp | `floor` at fast_hot: 1.475 mV at 1.4 V (was 24.1 mV without the cascodes), output ratio 0.99958 to 0.99886. `sag` at typical: 0.33 mV at the floor but 3.09 mV during the ramps, over the 3 mV row. The gate capacitance of the 55 units couples `vcas` to the moving well, and the charging current flows out of `vref` through XCR |
| 2 | Each leg's cascodes in an n-well on their sources, XCR in one on `vref`, start sensors in the mirror's bottom dummy row, a 20 µm MIM capacitor holding `vcas` down at start | The branch reports that this restored the 1 kHz supply rejection and that the extracted core then started at typical. Not run here alone, because the next cut followed at once |
| 3 | As attempt 2, with the clamp lengthened to 2/8 after false states in 20 µs power-ups at fast_hot | `sag`: 3.08, 2.24 and 5.15 mV at typical, slow_cold and fast_hot (0.33, 0.28 and 1.37 mV at the floor itself). `startup` met every row at the three corners and over the ten mismatch samples at typical and fast_hot, but slow_cold sample 3 stopped ngspice with "2.70492e+214, 2 out of range for ^", which would void a locked mismatch row |

The held-code shift at the floor is met by the cascode (attempt 1 at fast_hot, attempt 3 at every corner). What is left is the error while the supply moves, which is still 2 to 5 mV, and a start-up that is robust over mismatch. The next cut should find where the ramp error enters `vref` now that the cascode wells no longer move with `vdd` (the sag runs show it at all three corners), seed the new nodes in the operating-point decks, add the tap, sink and XCR errors to the mismatch budget, and run `trim`, `loop` at 1.4 V and the start-up mismatch rows before it is landed.

## The last cut on the branch

After the attempts above, the branch's last cut (commit `c387f38` on `helper-core`) releases the clamp from `va`, makes all four clamp devices 2/8 and holds `vcas` with a 10 µm MIM capacitor. Its own runs, on the extracted core but with the amplifier, DAC units and readout of before the floor work, gave:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| `output_ratio` change from 1.8 to 1.4 V (`floor`) | −0.001 % | +0.011 % | −0.052 % |
| `floor_shift_mv` (the old amplifier's share still in it) | 8.51 | 23.17 | 4.84 |
| Phase margin (`loop`) | 75.0 deg | 78.4 deg | 71.0 deg |
| Supply rejection at 1 kHz (`psrr`, stretch) | 44.6 dB | 39.7 dB | 48.0 dB |

`startup` met every row at the three corners over ten mismatch samples for two seeds, `signoff run signoff/lt_core.toml` passed, the supply current at typical rose to 318.1 nA, and the calibrated spread over 20 samples rose from 0.354 to 0.398 %, from the tap units' mismatch. The core's share of the loss at 1.4 V is then about 0.3 mV at every corner, so with the new amplifier load the held-code row should come within its limit. This cut was not merged with the new amplifier, DAC and readout, and no run was made of that combination: `sag`, the power-up and tempco mismatch rows, `trim`, `model` and `repower` must be run on it first. The supply rejection at slow_cold falls 0.3 dB short of the stretch figure, because the clamp's sensing device on `va` sits over the `vdd` well.
