# Trim DAC (lt_trim)

`lt_trim` is a 5-bit binary current DAC that cancels the error amplifier's offset. It sinks a fixed total of 32 units from the two drains of the amplifier's first stage and steers them with the trim code. Bit i carries 2^i units and sinks them from `itn` (the mirror's diode side) when `t<i>` is high, or from `itp` (the output side) when it is low. One more unit is always sunk from `itp`. The current difference is therefore 2 units × (code − 16), code 10000 gives no correction, and the common mode of the first stage does not move with the code. A higher code sinks more from the diode side, raises `itp` and lowers the amplifier output. In closed loop this shows up as a larger `vb − va`.

One unit is about 105 pA, so one LSB is about 0.35 mV at the amplifier input and 3.7 mV at `vref`.

## How it works

The units are mirrored from a reference current that must track the input pair's gm rather than the core current. The input pair runs in weak inversion from a tail that follows the PTAT core current, so its gm is nearly flat. In runs without the DAC, 100 pA from an ideal source into `itn` moved `vb − va` by 0.164 to 0.170 mV over all corners and temperatures, which puts the fall of gm from 0 to 70 C at 2.5 to 2.7 %. A unit current taken from `vg` would grow by 25 % over the same range and leave a temperature drift in every calibrated part.

The reference is one `nfet_01v8` follower on `va` (XMF1 to XMF4) into 46.6 MΩ of `res_xhigh_po` (XRF1 to XRF20). Its source voltage is `va` minus the follower's gate-source voltage. `va` falls with temperature, and in deep weak inversion the gate-source voltage falls too, by an amount that grows as the current density drops. The follower's width therefore sets the balance of the two. At 128/0.5 and about 6.8 nA the source voltage (0.32 V) falls by about 4 % from 0 to 70 C, which leaves the LSB flat within 1.3 % at every corner.

The follower's drain current flows through a 2:1 PMOS mirror (XMPD1, XMPD2 and XMPC) into a replica of 32 NMOS units (XMR1 to XMR32), whose gate `nref` drives the 32 DAC units. Identical 2/6 units in the replica and the DAC keep the ratio exact at any temperature. The units sit in deep weak inversion at about 0.1 nA, where matching depends only on gate area.

Three additions keep the DAC steady:

- Each bit's units have an NMOS cascode (XMK0 to XMK4, and XMKC for the offset unit) with its gate on `vb`, which the loop holds at `va`, so the unit drains stay near 0.31 V while `itn` and `itp` follow the supply. The gates were first on `va`. On `vb` their overlap charge from the moving drains cancels part of the follower's on `va`, which raised the supply rejection at 1 kHz at slow_cold from 39.5 to 40.5 dB (`psrr.md`).
- The mirror copy has a PMOS cascode XMPK with its gate on `pc`. The copy then sees the difference of two source-gate voltages (about 0.19 V) at any supply.
- Five small PMOS devices in series on `vg` (XMPL1 to XMPL5) feed the reference leg. They pass a few times its current while the core runs and cut the DAC off when the core stops.

One more unit, the half-step unit (XMUH with its cascode XMKH), sinks from `itp` through the switch XSH only while `cal` is high. Every comparison is then made half a step from the code under test, so the successive approximation ends with a residual within half a step on either side of zero instead of anywhere from zero to one whole step. In normal operation the switch is open and the unit takes no current from the amplifier. The side matters. A first version instead took the offset unit off `itp` during comparisons, which moved every comparison half a step the other way and ended at 0.352 to 0.376 mV at the three corners, more than one step. While `cal` is low, the unit sinks from `vg` through XSHD instead, driven by a local inverter (XIHN, XIHP), so that its cascode drain `dh` stays within about 0.1 V of `itp` and no charge is drawn from `itp` when the comparison starts.

The switches are minimum `nfet_01v8` pairs driven by `t<i>` and `t<i>_b` from `lt_ctrl`. Both sides of a pair sit at nearly the same voltage, so an open switch passes no current.

## Ports

| Port | Connects to | Notes |
|---|---|---|
| `vdd`, `vss` | supply and ground | |
| `vg` | mirror gates of `lt_core` | gates of XMPL1 to XMPL5 only |
| `va` | emitter of Q1, amplifier input | follower gate, no DC current |
| `vb` | Q8 side of the core, amplifier input | cascode gates, no DC current |
| `t0` to `t4`, `t0_b` to `t4_b` | trim drivers in `lt_ctrl` | full-swing logic levels |
| `itn` | drain of the `va`-side input device | sinks `code` units |
| `itp` | drain of the other input device | sinks `32 − code` units, and one more while `cal` is high |
| `cal` | calibration line from the logic | closes the half-step switch XSH |

## Sizes

| Devices | Size | Reason |
|---|---|---|
| XMF1 to XMF4 | `nfet_01v8` 4 × 32/0.5 | Low current density sets the temperature slope of the reference. L = 0.5 keeps the gate area on `va` small |
| XRF1 to XRF20 | `res_xhigh_po` 0.69 × 740 µm each, 46.6 MΩ | Sets the LSB. One strip more or less moves it by about 5 % |
| XMPL1 to XMPL5 | `pfet_01v8` 0.5/8, five in series | Small load on `vg`. No device is longer than 8 µm (see `long_pfet_stacks.md`), and W = 0.5 because 0.42 stops at ss |
| XMPD1, XMPD2, XMPC | `pfet_01v8` 2/10 | 2:1 ratio gives a 3.4 nA copy, which charges `nref` quickly at power-up. W = 2 avoids the 1 µm bin that stops at ss |
| XMPK | `pfet_01v8` 20/0.5 | Wide, so its source-gate voltage is about 0.19 V below the diode's |
| XMR1 to XMR32, XMU0_1 to XMU4_16, XMUC, XMUH | `nfet_01v8` 2/6 | 12 µm² gives σ(ΔI/I) of about 3 % in weak inversion. `nref` is within 1 mV of its final level 300 µs into a 20 µs power-up at slow_cold, as the first comparison starts |
| XMK0 to XMK4, XMKC | `nfet_01v8` 2^i × 2/0.5, 2/0.5 | Width in proportion to the bit current, so every unit drain sits at the same voltage |
| XS0N to XS4P, XSH, XSHD | `nfet_01v8` 0.42/0.5 | Minimum switch, same as the drivers in `lt_ctrl` |
| XIHN, XIHP | `nfet_01v8`, `pfet_01v8` 0.42/0.5 | Inverter for XSHD. A `pfet_01v8` switch gated by `cal` did not conduct with its source at `vg` |
| XMUH, XMKH | `nfet_01v8` 2/6 and 2/0.5 | The same unit and cascode as the offset unit |

The follower resistor is 14.8 mm of 0.69 µm strip, about 3.6 times the length of R2 in the core. Its length is about 0.32 V divided by the follower current. Within the 15 nA budget the follower could take about 10.5 nA, which would shorten the resistor by a third and needs a follower 1.5 times as wide to keep the temperature slope.

## Results

The figures below come from the `trimstep` command (`signoff sim signoff/lowtide.toml trimstep`), which powers the whole circuit up with codes 15 and 17 held, at 0, 27 and 70 C, with the resistor TC restored. Half the difference of `vb − va` between the two codes is the mid-scale step at the amplifier input. They were run on the schematics with the 2/8 mirror devices, before `lt_core` and `lt_amp` were drawn.

| Corner | Step at 27 C (mV) | Largest drift at 0 or 70 C |
|---|---|---|
| typical | 0.3465 | 0.84 % |
| slow_cold | 0.3409 | 0.59 % |
| fast_hot | 0.3503 | 1.13 % |

With the 2/6 units and the extracted `lt_core`, `lt_amp` and `lt_start`, the same command gives steps of 0.3467, 0.3417 and 0.3500 mV and largest drifts of 1.05, 0.82 and 1.29 % at typical, slow_cold and fast_hot.

One step is about 3.7 mV at `vref`. The row `trim_step_drift` holds the drift to 2 % at every corner in CI, and the `trim` bench prints the code that each mismatch sample calibrates to.

The tables of an earlier revision (DNL and INL over all 32 codes, DAC mismatch alone, supply current and line figures of the block) were measured on the first DAC, with 1/20 units and an 8:1 mirror, and were not run again on this one. They are left out.

## Residual over mismatch

After calibration the closed-loop input difference `vb − va` (the `powerup` figure `residual_mv`) should stay within half a step of zero, about 0.175 mV. Over mismatch it did not: the landed DAC, with 1/3 units and the half-step switch alone, ended at 0.033 to 0.265 mV over 20 samples at typical, and 15 of the 20 residuals were positive. Two causes were found, and the first was the larger.

### Charge drawn from itp at each comparison

While `cal` was low, nothing held the half-step unit's cascode drain `dh`, so the unit pulled it to ground. When `cal` rose, XSH recharged `dh` from `itp`, which dropped `itp` by 4.4 mV at typical. The open-loop amplifier integrated that drop as if the half step were about 0.12 mV larger. The search therefore kept bits whose closed-loop margin lay up to 0.1 mV on the other side, and residuals piled up on the positive side of zero.

The comparator's threshold was measured with the code held at 17 at typical, without mismatch, by a current injected into `itp` and a single 40 µs comparison after 280 µs of closed loop, on the 1/3 units. It is given as the closed-loop `vb − va` with the half-step unit on at which the comparator changes its decision. Zero is the ideal.

| Circuit | Threshold |
|---|---|
| Landed, half-step switched by `cal` | +0.082 mV |
| Landed, half-step unit held on through the closed loop | −0.041 mV |
| Half-step unit sinking from `vg` while `cal` is low (XSHD) | −0.035 mV |

The unit now sinks from `vg` while `cal` is low, which sits about 0.1 V below `itp`, and the kick is gone. `vg` can take the 0.1 nA because the second stage drives it through the hold switch whenever `cal` is low.

The same cause shows in held-code runs of single samples. Each was calibrated, then held at the code found and at its neighbours, with and without the half-step unit on. Figures are `vb − va` in mV on the landed circuit at typical.

| Sample | Code | Code − 1 | Code | Code + 1 | Code, half step on | Finding |
|---|---|---|---|---|---|---|
| 710001 | 15 | −0.136 | +0.260 | +0.537 | +0.076 | bit 0 kept against the closed loop, code 14 would leave 0.136 |
| 710002 | 18 | −0.144 | +0.209 | +0.605 | +0.026 | bit 1 kept against the closed loop, code 17 would leave 0.144 |
| 710009 | 18 | −0.114 | +0.227 | +0.596 | +0.046 | bit 1 kept against the closed loop, code 17 would leave 0.114 |
| 710008 | 16 | −0.296 | +0.265 | +0.625 | +0.098 | step from 15 to 16 of 0.562 mV, no code within 0.26 mV |

### Steps at the major transitions

Sample 710008 shows the second cause. The 31 units that change sides between codes 01111 and 10000 each carry their own mismatch, so that step has a sigma of the unit's sigma times √31. In a DC run of 100 devices at 0.1 nA, 1/3 units gave 6.1 % and 2/6 units 3.0 % sigma of current, so the step at that transition has a sigma of 33 % with 1/3 units and 17 % with 2/6 units. A step of 1.6 nominal steps leaves a gap that no search can close. The units are now 2/6 in the replica and in the DAC. The unit current is still the copy current over 32, so the LSB does not change, and the extra gate area on `nref` is charged in about 300 µs at slow_cold, before the first comparison.

### Results

The runs below are `signoff sim signoff/lowtide.toml trim --corner CORNER --samples N --seed S -j 2` on the schematic of `lt_trim`. The device order changed between the two circuits, so a seed draws different mismatch in each, and only the distributions compare.

| Circuit | Corner | Seed, samples | Residual | Above 0.175 mV | Mean of `vb − va` | Spread after calibration |
|---|---|---|---|---|---|---|
| Landed | typical | 71, 20 | 0.033 to 0.265 mV | 7 | +0.106 mV | 0.547 % |
| Now | typical | 71, 40 | 0.001 to 0.238 mV | 9 | −0.050 mV | 0.495 % |
| Now | slow_cold | 73, 10 | 0.033 to 0.169 mV | 0 | −0.065 mV | 0.436 % |
| Now | fast_hot | 73, 10 | 0.028 to 0.222 mV | 2 | +0.052 mV | 0.452 % |

Every residual is within the one-step limit of 0.35 mV, but the residual is not yet within half a step at typical and fast_hot. The remaining bias has moved to the readout. During a comparison `aout` starts from the level of `vg` (0.645 V at typical) and must cross the threshold of the readout NAND in `lt_ctrl` (about 0.78 V) within 40 µs. Over that window the open-loop gain is about 2.4 V per mV, so the gap alone moves the threshold by about −0.05 mV at typical. `vg` follows the supply and the NAND threshold follows about half of it, so the gap, and with it the sign of the bias, changes between corners. With the 2/6 units, measured in the same way, the threshold is −0.037 mV at typical and +0.019 mV at fast_hot. Removing it needs a readout whose threshold follows `vg`, or a longer comparison, and neither is in `lt_trim`. The readout now compares `aout` with `vg` (`readout.md`), which brought the nominal threshold to +0.011 mV at typical and +0.012 mV at fast_hot.

## Operating-point hazards

An operating point that is seeded only on `vg`, `va`, `vb`, `vref` and `nbias` can settle in a false state. In these runs that happened at ff 0 C for the first operating point in a deck, and at tt 0 C for code 0. The false states were either the zero-current state or a solution with `vref` between 1.9 and 2.4 V and negative supply current, which no circuit can reach. Seeding `itn`, `itp` and `aout` as well, and the DAC's `fs` (0.33 V), `pc` (vdd − 0.85 V), `pl` (vdd − 0.02 V) and `nref` (0.35 V), found the working point in every run here. Check `vref` and the core current in any DC deck that holds a code.

The default tolerances are too loose for this block. With `reltol=1e-3`, `vb − va` at a given code differed from the result at tight tolerances by up to 0.1 mV, and `vref` by up to 1 mV. Use `reltol=1e-6` and `vntol=1e-9` whenever you read an offset or a line figure from an operating point.

## Caveats

- DNL and INL over all 32 codes were not measured on the 2/6 units. The steps next to the calibrated codes are in the residual section.
- The absolute step follows the follower's source voltage, so the range in millivolts differs a little between corners.

## Design history

| Failure | Cause | Fix |
|---|---|---|
| A PTAT copy of `vg` made of small PMOS devices did not track the core current. A 0.5/20 copy changed by +4.6 % (tt), −4.6 % (ss) and +14.2 % (ff) from 0 to 70 C, against +25 % for the core | The narrow device's threshold has its own temperature slope at each corner. 2 µm wide devices track (+23.7 to +24.7 %), but a 2/20 copy passes 83 nA and 5 nA needs 640 µm² of gate on `vg` | The reference is one follower leg. Its weak-inversion gate-source voltage provides the rising part, weighted by its width |
| Followers at higher current density were too steep. At 2 to 7 nA the source voltage fell from 0 to 70 C by 37 % at 0.5/20, 18 % at 2/2 and 12 % at 8/1, and by 3 % at 64/0.25 | The falling part of the gate-source voltage shrinks as the density drops | 128/0.5 (−4.3 %). L = 0.25 was left out because its drain sensitivity was 2.3 times that of L = 0.5 |
| With the DAC fed straight from the supply, operating points at codes 0 to 8 settled with `vg` at `vdd`, the core off, and the DAC sinking 1.4 to 3.4 nA from `itp` | The DAC current falls only with the logarithm of the core current, the tail current in proportion to it. At a low code the DAC then holds `itp` low by itself | XMPL1 and XMPL2 on `vg` limit the reference leg. In the same state the DAC now sinks 0.00 nA and `itp` floats up |
| The LSB grew by 5 % from 1.62 to 1.98 V, and `vref` at code 31 moved 3.3 mV | The unit drains followed `itn` and `itp`, and the mirror copy's drain voltage followed the supply | Unit cascodes on `va` and the copy cascode XMPK. The change is now +0.5 % |
| `pfet_01v8` 0.42/20 and `nfet_01v8` 0.42/20 stopped at ss with "Pclm is not positive" | Model bin fault | W = 0.5 and 1 µm at L = 20 |
| The LSB was 0.37 mV in the first cut, and the cascodes then lowered the unit current by 6 % | The resistor was sized before the cascodes, which lowered the unit drain voltage | Resistor strips of 740 µm, for 0.351 mV at tt 27 C |
| In the power-up with the logic, the calibration found wrong codes, and `vref` at typical ended 50 mV low on the 20 µs ramp | With 1/20 units and an 8:1 mirror, `nref` carried about 7 pF and was charged by 0.84 nA, so it was still rising 450 µs after the ramp and the DAC carried almost no current during the decisions | Units of 1/3 and a 2:1 mirror into 32 replica units. `nref` settles within 100 µs of the ramp at typical, and the power-up at typical ends at code 10000 on both ramps |
| The inner node of the 0.5/20 supply limiter fell to −2.5 V during a 20 µs power-up at typical and 0 C | The kit's `pfet_01v8` model above L = 8 µm misbehaves in series stacks (see `long_pfet_stacks.md`) | Five 0.5/8 devices in series |
| The calibrated residual at the amplifier input reached 0.350 mV at typical and 0.371 mV at slow_cold, more than one step (0.347 and 0.341 mV) | A successive approximation on a plain DAC leaves a residual from zero to one whole step, and a comparator offset of a few microvolts pushes it past one step | The half-step unit on `itp` during comparisons. The same runs end at 0.011 and 0.019 mV, and over 20 mismatch samples at typical the largest residual fell from 0.383 to 0.275 mV and the calibrated spread from 0.39 % to 0.36 % sigma over mean (schematic, `trim` bench) |
| Over 20 mismatch samples at typical the calibrated residual reached 0.265 mV, and 15 of the 20 residuals were positive | The idle half-step unit pulled `dh` to ground, and recharging it from `itp` at each rise of `cal` acted as about 0.12 mV more half step. The step from 01111 to 10000 had a sigma of 33 % with 1/3 units | XSHD holds `dh` at `vg` while `cal` is low, and every unit is 2/6. Over 40 samples at typical the residual reached 0.238 mV, now limited by the readout's threshold (residual section) |
