# Noise

Most of the noise at `vref` comes from the error amplifier. The loop refers the amplifier's input noise to `vref` with the same gain of about 11 that it gives the input offset, and the input pair runs at 20 nA a side, so its thermal and flicker noise are the largest part. The same input pair sets the comparator noise during calibration, which is small against half a trim step.

Every figure here is an estimate from ngspice's `.noise`, a small-signal analysis at one operating point. ngspice has no periodic noise analysis and its devices are silent in transient, so neither the closed loop nor the clocked comparator is simulated with noise in the time domain. The runs use the extracted `lt_core`, `lt_amp` and `lt_start` (capacitance only) and the schematics of the other blocks, without mismatch.

## Output noise

The `noise` bench closes the loop at code 10000 and finds its operating point as the `psrr` bench does, with `.nodeset` on every high-impedance node and on the inner nodes of the mirror stacks. It prints the guard figures (drop across R1 over VT ln 8, and `vref`), and `bench/records.toml` holds them to 0.7 to 1.4 and 1.1 to 1.35 V, so a run that lands in the zero or latched state fails. `vref` carries the next stage's gate and 1 pF, as in every bench.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Spot noise at 10 Hz | 18.7 µV/√Hz | 18.0 µV/√Hz | 19.8 µV/√Hz |
| Spot noise at 1 kHz | 4.88 µV/√Hz | 4.89 µV/√Hz | 4.93 µV/√Hz |
| Spot noise at 100 kHz | 126 nV/√Hz | 95 nV/√Hz | 178 nV/√Hz |
| Integrated, 0.1 to 10 Hz | 107.0 µV rms | 103.0 µV rms | 113.3 µV rms |
| Integrated, 10 Hz to 100 kHz | 523.3 µV rms | 471.4 µV rms | 595.5 µV rms |
| Integrated, 10 Hz to 100 kHz, resistor bodies silent | 487.6 µV rms | 439.2 µV rms | 555.1 µV rms |
| Guard: drop across R1 over VT ln 8 | 1.035 | 1.037 | 1.032 |
| Guard: `vref` | 1.2211 V | 1.2228 V | 1.2158 V |

The spectrum falls as 1/f up to a few hundred hertz, flattens near 4 to 5 µV/√Hz, and rolls off above the loop's unity-gain frequency (8 to 12 kHz). The bench writes it to `noise.txt` in its run folder.

The bench also writes each source's share of both bands (`sources_0p1_10hz.txt` and `sources_10hz_100khz.txt`). Summed by block at typical, the four input devices of `lt_amp` give 87 % of the noise power from 0.1 to 10 Hz, almost all of it flicker noise. From 10 Hz to 100 kHz they give 42 %, the core's mirror and pnp devices 15 %, the NMOS diode of the bias leg (XMN) 14 %, the rest of `lt_amp` 13 % and the body of R1 8 %. The other corners split the same way within about two points.

If you need less noise, start with the input pair. A larger pair at the same current lowers its flicker noise, and more current lowers its thermal noise, for which the 400 nA budget leaves little room.

### Resistor noise in ngspice

ngspice turns the kit's `res_xhigh_po` body into a behavioural current source (its expanded netlist shows a B source), which makes no noise in `.noise`. Only the two 92 Ω heads of each strip are noisy, so a plain run leaves out the thermal noise of R1, R2, Rz, the bias-leg resistor and the trim reference resistor.

The bench therefore adds the body noise of each string. For each string a noisy resistor of the body's value (from the kit's sheet resistance of the corner) is shorted by a 0 V source, and a current-controlled current source copies that noise current across the string's ends. The copy carries no current at DC and adds no conductance, so the operating point and the loop gain are those of the plain circuit. A string is taken whole between its labelled ends, because its inner nodes carry nothing else. The bench then repeats both bands with the copies set to zero, which gives the row "resistor bodies silent" above. The kit gives no flicker noise for its poly resistors, so none is included.

## Comparator noise in calibration

During each decision `cal` is high for four clock periods (40 µs). The non-inverting gate then sits on `va` instead of `vb`, Cc and the hold switch are open, `vg` keeps its charge, and the readout is on. The logic reads `cmp` at the end of that window. The `noise_cmp` bench sets up exactly this state at the last trial of the search, code 10001, where a part that calibrates to 16 or 17 makes its last decision.

The bench needs three things that the chip does not have, all of them outside the IP and silent:

- A 1 GΩ resistor ties `vg` at DC to the level that the closed loop left. Above about 30 Hz `vg` floats on the mirror gates as it does on the chip. The level is corrected once for the leakage into `vg`, which flows through the 1 GΩ.
- A DC servo feeds `itp` (the node that the trim DAC feeds) with the current that held `aout` at half the supply, near the threshold of the NAND readout that these runs were made with (the readout now compares `aout` with `vg`, `readout.md`). No trim code holds the open-loop amplifier off its rails, so without it the gain would be that of a saturated stage. The servo's filter leaves a loop gain below 1e-6 at 0.1 Hz, so the gain and noise runs see the comparator open loop. The servo current, referred to the input, is the distance of this decision from its threshold.
- A test current into the non-inverting gate gives the gain from the gate difference (`inp` − `va`) to `aout`, through which the output noise is referred to the input.

The bench prints the guard figures at the closed-loop point and again with `vg` held, and `bench/records.toml` holds all four to the same ranges as above.

### Bandwidth

The open-loop gain is 84 to 86 dB with its first pole at 605 to 718 Hz, a time constant of about 250 µs against the 40 µs window. Within the window the comparator therefore integrates its input, and its decision rests on the input averaged over the window. The noise bandwidth of a 40 µs average is 1/(2 × 40 µs) = 12.5 kHz, so the bench integrates the input-referred noise from 0.1 Hz to 12.5 kHz. Slower noise than 0.1 Hz stays put over a whole calibration and acts as offset. The brick-wall band stands in for the averaging filter's sinc² shape, and the flicker noise below 1/(40 µs) passes that filter anyway, so the figure is an estimate, not a bound.

The noise of `vg` at the moment the hold opens is frozen for the decision. The bench takes the closed-loop noise of `vg` from 0.1 Hz to 1 MHz and refers it to the input through the gain from `vg` to `aout`. The figure is under 0.3 µV, because `vg` moves both gates together.

### Results

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| Open-loop gain at 0.1 Hz | 85.2 dB | 84.1 dB | 85.9 dB |
| First pole | 633 Hz | 606 Hz | 718 Hz |
| Input-referred noise, 0.1 Hz to 12.5 kHz | 41.4 µV rms | 41.6 µV rms | 41.7 µV rms |
| Input-referred noise, 10 Hz to 12.5 kHz | 40.2 µV rms | 40.5 µV rms | 40.3 µV rms |
| Input-referred density at 1 kHz | 397 nV/√Hz | 394 nV/√Hz | 404 nV/√Hz |
| Frozen `vg`, referred to the input | 0.27 µV rms | 0.29 µV rms | 0.29 µV rms |
| One code step at the input | 364 µV | 353 µV | 375 µV |
| Closed-loop residual at code 10001 | 10.5 µV | −19.3 µV | −6.2 µV |
| Distance of the last decision from its threshold | 158 µV | 173 µV | 185 µV |
| Chance that noise flips the last decision | 7e-5 | 2e-5 | 5e-6 |
| The same, averaged over a residual spread evenly within half a step | 9.1 % | 9.4 % | 8.9 % |

The input-referred noise of about 41.5 µV rms is within the 30 to 50 µV that the design review expected, and about a quarter of half a step (182 µV at typical). The input pair gives 90 % of its power, the rest of `lt_amp` 8 % and the trim DAC 2 % (`sources_window.txt`). The step is 4 to 7 % larger than the closed-loop step that the `trimstep` command gives in the trim DAC note (0.341 to 0.350 mV), which checks the servo's scaling to the input. Here the amplifier is open with the half-step unit on, and fast_hot runs without the resistor TC.

The distance of the last decision from its threshold is half a step minus the residual, less 14 µV at typical. The 14 µV is the input that moves `aout` from its closed-loop level (about `vg`) to half the supply, 0.25 V over a gain of 18,000.

### Chance of a flipped decision

The chance that noise flips the last decision is P = Q(d/σ), where d is the decision's distance from its threshold, σ the input-referred noise (rms sum of the two rows above), and Q the upper tail of the unit normal distribution. The bench evaluates Q with the rational approximation 26.2.17 of the *Handbook of Mathematical Functions* (Abramowitz and Stegun), good to 7.5e-8, and takes the noise as Gaussian.

At the nominal residual the last decision sits 3.8σ to 4.4σ from its threshold, so noise flips it with a chance of 1e-4 or less. Over mismatch the residual spreads evenly within half a step h of zero, and d = h − |r|. The average of Q((h − |r|)/σ) over that spread is (σ/h)·(a·Q(a) + (1 − e^(−a²/2))/√(2π)) with a = h/σ, which is 9 % at every corner. A flip happens only where d is a few σ or less, and the code it picks then leaves a residual of h + d instead of h − d. A decision more than 3σ from its threshold flips with a chance under 0.14 %, so a flipped part ends within h + 3σ (about 0.31 mV at typical) of zero, inside the one-step limit of the residual rows (0.35 mV). An earlier decision that flips cannot be undone by the later bits, but it too flips only close to its threshold, and the search then ends at the nearest code on the wrong side, about as far from zero.

## Commands

The figures above were made after the trim DAC's cascodes moved to `vb`, with these commands:

```
signoff sim -j 1 bench/records.toml noise --corner typical --out build/analysis/noise_typical
signoff sim -j 1 bench/records.toml noise --corner slow_cold --out build/analysis/noise_slow_cold
signoff sim -j 1 bench/records.toml noise --corner fast_hot --out build/analysis/noise_fast_hot
signoff sim -j 1 bench/records.toml noise_cmp --corner typical --out build/analysis/noise_cmp_typical
signoff sim -j 1 bench/records.toml noise_cmp --corner slow_cold --out build/analysis/noise_cmp_slow_cold
signoff sim -j 1 bench/records.toml noise_cmp --corner fast_hot --out build/analysis/noise_cmp_fast_hot
```

Each takes under 15 s. They are not part of CI, and no row of the specification limits noise. Not run: mismatch samples, the crossings of the corners, and noise with the resistor TC restored (at 70 C the bodies are about 11 % lower on silicon than in ngspice).
