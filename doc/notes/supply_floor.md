# Supply floor

The specification's supply range is 1.62 to 1.98 V. Lowtide serves a power-sequencing domain, where a brown-out or under-voltage detector compares the supply against `vref`, so `vref` must stay right while the supply sags below that range. The project's own rows hold the extended range down to a floor of 1.4 V.

## Where the loss came from

The `floor` command calibrates at 1.8 V, then powers the circuit up twice with that code held, once at 1.8 V and once at the floor, with the resistor TC restored at the corner's temperature. Besides `vref` it prints the change of the input difference `vb − va` that the closed loop settles at (`vin_shift_mv`) and the output leg's current over the core current (`output_ratio`, the drop across R2 over the drop across R1 times 4/40.5). A change of `vb − va` reaches `vref` through R2/R1, about 10.1 times, and a change of the output ratio moves the PTAT part of `vref` (about 0.57 V at typical, 0.65 V at fast_hot) in proportion.

These runs were made on the circuit before the floor work, with `signoff sim signoff/lowtide.toml floor --corner C --at floor=1.4`, on the extracted `lt_core`, `lt_amp` and `lt_start`.

| Corner | `vref` at 1.8 V | at 1.4 V | Change | `vin_shift_mv` | Its share at `vref` | `output_ratio` 1.8 V → 1.4 V | Its share at `vref` |
|---|---|---|---|---|---|---|---|
| typical | 1.2251 V | 1.2084 V | −16.7 mV | −0.77 | about −7.8 mV | 0.99917 → 0.98462 | about −8.3 mV |
| slow_cold | 1.2258 V | 1.2006 V | −25.1 mV | −2.14 | about −21.7 mV | 0.99915 → 0.99438 | about −2.7 mV |
| fast_hot | 1.2223 V | 1.1969 V | −25.4 mV | −0.33 | about −3.4 mV | 0.99918 → 0.96671 | about −21.3 mV |

Two stages lose their headroom, and which one dominates depends on the corner:

- The output leg P3 has only `vdd − vref`, about 0.18 V, across it at 1.4 V, while P1 and P2 have about 0.8 V. P3 leaves saturation first and carries less current than the core legs. This is most of the loss at fast_hot and half of it at typical.
- The amplifier's first stage and the trim DAC move the input offset by up to 2.1 mV at slow_cold. At 1.4 V the load's Vsg (about 1.05 V) leaves `itn` near 0.35 V, so the input pair, the tail and the DAC's unit cascodes are all near the edge of saturation. Calibration cannot remove this for a part that calibrated at 1.8 V, and a part that calibrates at 1.4 V spends DAC range on it (code 25 instead of 17 at slow_cold).

The bias leg that makes `nbias` stays put. Its current over the core current (`bias_ratio`) was 0.52 at 1.8 V and 0.52 to 0.53 at 1.4 V at every corner.

The sag deck (`sag`) gave the same answer in a transient at typical: with `lt_cal` in co-simulation and the code held, `vref` fell by 16.6 mV at 1.4 V, `ready` stayed high and the code stayed at 10001. A power-up to 1.4 V with the power-on reset released at 1.35 V calibrated to code 10011 with a residual of 0.068 mV and settled at 1.2136 V.

## After the change

The amplifier's load now keeps the first stage saturated at 1.4 V (`amplifier_floor.md`), and the readout compares `aout` with `vg` (`readout.md`). In the CI run of commit `bf960ed` the power-ups to 1.4 V calibrated to code 10000 at every corner, with a residual of 0.045 mV at most, and `vin_shift_mv` in the `floor` bench was −0.023, −0.032 and −0.015 mV at typical, slow_cold and fast_hot. What is left at 1.4 V is the output leg:

| Corner | `floor_shift_mv` | `output_ratio` 1.8 V → 1.4 V | `sag` `vref_shift_mv` |
|---|---|---|---|
| typical | 11.1 | 0.99917 → 0.98091 | 11.1 |
| slow_cold | 5.6 | 0.99915 → 0.98937 | 6.7 |
| fast_hot | 24.1 | 0.99917 → 0.96386 | 20.5 |

The cascode mirror that removes this share is described, with its three attempts, in `core_cascode.md`. It is not landed, so the floor at which the held-code rows are met is above 1.4 V. No run was made at 1.5 V on the landed circuit after the change.
