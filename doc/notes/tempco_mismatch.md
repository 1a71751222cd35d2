# Temperature coefficient over mismatch

`vref` is the Veb of Q3 plus the drop across R2, which carries the core current as P3 copies it. On a mismatch sample, `vref` over temperature differs from the nominal circuit's by an error with several sources. An error that is proportional to absolute temperature (PTAT) changes from 0 to 70 C by 70/300.15 = 0.233 times its value at 27 C, and a trim of the PTAT gain at one temperature removes it along with the level error. Any other part of the error remains after such a trim. This note splits the error of calibrated samples into its sources at typical and names the parts that are not PTAT.

## How the error is split

At every held point the sample's error against the nominal run at the same temperature is written as a sum of terms, from the currents and voltages of the point:

- `vref` = Veb3 + (I(P3) / I(P2)) × (R2 / R1) × V(R1)
- V(R1) = Veb1 − Veb8 + (`vb` − `va`)
- Veb1 − Veb8 = φ × ln(8 × Ic1 / Ic8) + the pair's saturation-current term

φ is taken from the nominal run at each temperature as Veb1 − Veb8 over ln(8 × Ic1 / Ic8). It is 1.034 to 1.036 times kT/q. Each ratio of sample to nominal enters as its logarithm times the logarithmic mean of the two drops, so the terms add up to the `vref` error within 0.2 µV.

| Part | What it measures |
|---|---|
| Mirror P1:P2 | Emitter current of Q1 over that of Q8, which are the currents of legs P1 and P2 |
| pnp base currents | Collector over emitter current of Q1, against that of Q8 |
| pnp saturation currents | The pair's saturation-current ratio at 30 C, the pnp model's reference temperature |
| pnp XTI | The change of that ratio away from 30 C |
| Amplifier input | `vb` − `va` after calibration |
| Mirror P3:P2 | Q3's emitter current over Q8's, in the drop across R2 and in Veb3 |
| Resistor ratio | R2 over R1, each as its drop over its current |
| Core current in Veb3 | The core current against nominal, as it moves Veb3 |
| Q3 base current, saturation current and XTI | The same three terms for Q3 |

The part of a term that is not PTAT is its change from 0 to 70 C minus 0.233 times its value at 27 C.

## Runs

Every run is the `tempco` bench at typical and 1.8 V on the extracted `lt_core`, `lt_amp` and `lt_start` and the schematics of the other blocks. Each sample calibrates itself with the logic at 27 C and then holds its code at 0, 10, ... 70 C with the resistor temperature coefficient restored. The runs used the benches of commit `28fc753`, in which every held point was a cold start. Held points seeded from their neighbours later moved the coefficient by about 0.01 ppm/C (`cpu_time.md`).

| Run | Samples | Codes | Temperature coefficient |
|---|---|---|---|
| `tc_nom` | nominal | 10000 | 12.27 ppm/C |
| `tc_ci10` | CI's samples 1 to 10 (seeds 1 to 10) | 12 to 22 | 11.37 to 51.17 ppm/C |
| `tc_seed1` | seeds 10001 to 10010 | 11 to 18 | 10.93 to 44.28 ppm/C |

The figures of `tc_ci10` are CI's (51.2 ppm/C at most, 11.4 at best). Below, "sample N" is a sample of `tc_ci10` and "seed N" one of `tc_seed1`. Each held point was then rerun by hand in ngspice, with the run's `.spiceinit` and measures added for the current of every mirror leg, the emitter, collector and base currents of Q1, Q8 and Q3, the drain voltages of the legs, the trim DAC's switch currents and the input pair's transconductance. The reruns reproduce every `vref` of the runs to the printed microvolt. The drawn `is`, `xti`, `bf` and `ise` of every pnp were read with `showmod` from an operating point of the same deck.

## The nominal circuit

In `tc_nom`, `vref` is 1.224104 V at 0 C, 1.225059 V at 27 C and 1.224352 V at 70 C. The gain from the drop across R1 to that across R2 is 10.117.

| Part, nominal | Change from 0 to 70 C |
|---|---|
| Veb3 | −130.148 mV |
| Drop across R2 | +130.396 mV |
| of which φ ln 8 times the gain | +131.998 mV |
| of which the pnp base currents (Ic1/Ic8 × Ie8/Ie1 from 1.0173 to 1.0071) | −2.019 mV |
| of which the amplifier input (`vb` − `va` from −7.3 to +36.9 µV) | +0.447 mV |
| of which mirror P1:P2, mirror P3:P2 and the resistor ratio | −0.031 mV |
| `vref` | +0.248 mV |

P3 has 0.576 V across it at every temperature, while P1 and P2 go from 1.109 to 1.244 V. The leg ratio P3:P2 still moves by only 1.1e-5 from 0 to 70 C, so the difference of drain voltages adds nothing that shows at `vref`. The kit gives the `pfet_01v8` mismatch as a threshold shift alone, with no mismatch of channel-length modulation. The current gain of Q1 rises from 10.2 to 18.3 and that of Q8 from 8.5 to 16.1.

## Two samples against the nominal circuit

Sample 1 calibrates to code 10000. Its `vref` is 1.227423 V at 0 C, 1.229924 V at 27 C and 1.231829 V at 70 C (51.17 ppm/C). Seed 10009 calibrates to code 10001, and its `vref` is 1.218484, 1.217958 and 1.214711 V (44.28 ppm/C). The error against nominal splits as follows, in mV at `vref`:

| Part | Sample 1, at 27 C | 0 to 70 C | not PTAT | Seed 10009, at 27 C | 0 to 70 C | not PTAT |
|---|---|---|---|---|---|---|
| pnp XTI, Q1 against Q8 | −0.06 | +1.37 | +1.38 | +0.05 | −1.29 | −1.30 |
| Mirror P3:P2 | −3.26 | +0.14 | +0.90 | +0.49 | −0.03 | −0.14 |
| pnp base currents, Q1 against Q8 | −1.03 | +0.31 | +0.55 | +0.83 | −0.15 | −0.34 |
| Resistor ratio R2/R1 | +1.49 | +0.48 | +0.13 | −3.68 | −1.18 | −0.32 |
| Mirror P1:P2 | +0.30 | −0.03 | −0.10 | +1.20 | −0.00 | −0.28 |
| Amplifier input | +0.83 | +0.27 | +0.07 | −1.35 | −0.28 | +0.03 |
| Core current in Veb3 | +0.35 | +0.18 | +0.10 | −0.33 | −0.19 | −0.11 |
| Q3 base current | +0.15 | −0.04 | −0.07 | +0.12 | −0.04 | −0.06 |
| Q3 XTI | −0.00 | +0.05 | +0.05 | −0.01 | +0.16 | +0.17 |
| pnp saturation currents, Q1 against Q8 | +5.40 | +1.27 | +0.01 | −3.97 | −0.93 | −0.00 |
| Q3 saturation current | +0.69 | +0.16 | +0.00 | −0.45 | −0.10 | −0.00 |
| Total | +4.87 | +4.16 | +3.02 | −7.10 | −4.02 | −2.37 |

In sample 1 the PTAT share of the change is 1.13 mV and 3.02 mV is not PTAT. The three largest parts that are not PTAT have the same sign as the PTAT share, which is why this sample has the highest coefficient of the 20. The output ratio of the bench (R2's current over the core's, R2/R1 included) rises by 0.163 % from 0 to 70 C, of which 0.143 % is mirror P3:P2 and 0.022 % the resistor ratio. The saturation-current terms come out PTAT to within 0.01 mV, as they should.

## Where the parts that are not PTAT come from

### Temperature exponent of the pnp pair

The kit writes the pnp's `xti` as 1.1 × (1 + `mm_is`), with the same mismatch variable as `is`. ngspice draws a statistical parameter again at each place that it is used, so `xti` gets a draw of its own (sigma 1.1 × 1.662 % = 0.018 a unit), independent of `is`. The drawn values show it: in sample 1, Q3 has `is` 2.54 % low and `xti` 0.66 % low. The same holds for `bf`, `ise` and `vaf`, which the kit ties to one `mm_bf`.

A difference ΔXTI between Q8 and Q1 adds VT × ΔXTI × ln(T / 303.15 K) to Veb1 − Veb8, which is zero at 30 C and grows on both sides. Over 0 to 70 C it moves `vref` by 61.9 mV × ΔXTI. With two units in Q1 and sixteen in Q8, sigma(ΔXTI) is 0.0137, worth 0.85 mV at `vref` at one sigma. In sample 1 the drawn values give ΔXTI = +0.0214 (1.6 sigma). The drawn `is` and `xti` of the 18 units predict the pair's saturation-current term within 0.01e-3 of its measured value at every temperature, so this part is the temperature exponent alone.

With one draw for `is` and `xti`, as the kit means it, the XTI part would follow each sample's saturation-current error and have the same spread. These runs cannot tell whether silicon shows a mismatch of the exponent of this size.

### Output leg mirror

The legs P1, P2 and P3 are 4/80 stacks in weak to moderate inversion, and their mismatch in the kit is a threshold shift. A threshold difference ΔVt gives a ratio error of about ΔVt / (n × VT), which falls as 1/T. The drop across R2 rises as T, so the error at `vref` stays nearly constant over temperature, and 0.233 times its value at 27 C appears as the part that is not PTAT, with the opposite sign. In sample 1 the ratio error P3:P2 is −0.609 % at 0 C and −0.466 % at 70 C, and the error times T/300.15 K stays within 4 % (−0.556 and −0.534 %). Samples 3 and 8 hold it within 1 %. Mirror P1:P2 acts the same way through the drop across R1, with a smaller effect. Over the 20 samples the ratio error P3:P2 at 27 C is 0.39 % rms.

### pnp base currents

At about 45 nA the pnp's current gain is only 8.5 to 19 and rises steeply with temperature. A difference of `bf` or `ise` between Q1 and Q8 changes the collector-to-emitter ratio by about the relative gain error over (β + 1), and β + 1 nearly doubles from 0 to 70 C. The error therefore shrinks as the PTAT reference grows. In sample 1 the two Q1 units have `bf` 4.8 % low and `ise` 3.9 % high on average, and Q1's gain is 5.3 % below nominal at every temperature.

### Amplifier input

After calibration `vb` − `va` keeps a residual of up to half a step (0.175 mV, 1.8 mV at `vref`), which is constant over temperature. On top of it, the offset that the code cancels and the DAC's correction drift apart. The correction, estimated as the DAC's current difference over the transconductance of one side of the input pair, changes by −0.5 to −3.7 % from 0 to 70 C at codes away from 10000 (+72 µV at code 01011 in seed 10006, −50 µV at code 10101 in sample 7). The offset that it cancels moves by −75 to +27 µV against nominal. In sample 1, at code 10000, the input moves by 26 µV against nominal, nearly all of it the amplifier's own offset.

### Resistor ratio in the bench

The `tempco` bench restores the resistor coefficient by scaling every `res_xhigh_po` length. The kit's body mismatch divides by the square root of w × l, so the sampled mismatch scales with one over the square root of the body factor and grows by 9 % from 0 to 70 C. The ratio error of R2 over R1 times that square root is constant within 6e-6 in every sample, which confirms it. Silicon does not do this. The bench adds up to 0.34 mV over 0 to 70 C (seed 10009) to the part that is not PTAT. Removed by calculation, the coefficient of sample 1 is 49.6 ppm/C instead of 51.2, and that of seed 10009 is 40.3 ppm/C instead of 44.3.

## Over 20 samples

The parts that are not PTAT over the 20 samples of `tc_ci10` and `tc_seed1`, in mV at `vref` from 0 to 70 C:

| Part | rms | Largest |
|---|---|---|
| pnp XTI, Q1 against Q8 | 0.87 | +1.77 (seed 10008) |
| Mirror P3:P2 | 0.61 | +1.12 (sample 5) |
| Amplifier input | 0.52 | −1.34 (sample 7, code 10101) |
| pnp base currents, Q1 against Q8 | 0.33 | −0.65 (seed 10004), +0.65 (sample 8) |
| Mirror P1:P2 | 0.30 | +0.70 (sample 7) |
| Resistor ratio, from the bench | 0.16 | −0.32 (seed 10009) |
| Q3 XTI | 0.12 | −0.26 (sample 9) |
| Other terms | 0.05 or less | |
| Total | 1.35 | +3.02 (sample 1) |

A trim of the PTAT gain that brings each sample to the nominal `vref` at 27 C removes the PTAT parts and leaves the others. Applied by calculation to each sample, it lowers the worst coefficient from 51.2 to 38.1 ppm/C (sample 1) and seed 10009 from 44.3 to 27.1 ppm/C, but it raises seven of the 20 samples by more than 1 ppm/C, sample 5 from 14.0 to 25.5 ppm/C and sample 8 from 23.2 to 30.4 ppm/C.

## What would reduce it

These are proposals. None was simulated.

- More pnp units at the same 1:8 ratio. The XTI and base-current parts fall as one over the square root of the units. Q1 at four units and Q8 at 32 bring sigma(ΔXTI) from 0.0137 to 0.0097 (0.60 mV at `vref`), and eight against 64 to 0.0069 (0.43 mV). The core current does not change. The cost is 18 or 54 more units, with their dummies, in the common-centroid array.
- A larger output mirror. Four times the gate area of each leg halves both mirror parts. Degenerating the legs with matched `res_xhigh_po` strips would move the ratio onto resistor matching, whose error is PTAT at `vref`, but it needs headroom that P3 does not have at the 1.4 V floor.
- If an output trim at one temperature is added later, note that one measurement cannot tell the constant parts (both mirrors and the calibration residual) from the PTAT ones, so a trim of R2 corrects the first kind wrongly, and no trim at one temperature removes the XTI and base-current parts.
- In the bench, restore the resistor coefficient without changing the length that the mismatch term sees, for example by scaling the kit's sheet-resistance parameter in each temperature run. That removes the bench's own share, up to 4 ppm/C in these samples. The `trimstep` and `model` commands scale lengths the same way, but they run without mismatch, where the scaling does no harm.

## Commands

```
signoff sim -j 1 signoff/lowtide.toml tempco --corner typical --out build/signoff/tc_nom
signoff sim -j 1 signoff/lowtide.toml tempco --corner typical --samples 10 --out build/signoff/tc_ci10
signoff sim -j 1 signoff/lowtide.toml tempco --corner typical --samples 10 --seed 1 --out build/signoff/tc_seed1
```

Each sample takes about 1.5 min on one core. signoff takes `--samples 0`, or 2 and more, so a single CI sample runs as `--samples 2`.

## Not run

- Corners other than typical, mismatch at `slow_cold` and `fast_hot`, and supplies other than 1.8 V.
- Any change of the circuit. The reductions above are estimates from the kit's sigmas.
- A split of the amplifier's own offset drift among the input pair, the load mirror and the second stage.
- The kit's pnp mismatch with one draw for `is` and `xti`, and for `bf`, `ise` and `vaf`, which needs a changed copy of the model.
- More than 20 samples. The rms figures above carry about 16 % of statistical uncertainty.
