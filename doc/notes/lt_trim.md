# Trim DAC (lt_trim)

`lt_trim` is a 5-bit binary current DAC that cancels the error amplifier's offset. It sinks a fixed total of 32 units from the two drains of the amplifier's first stage and steers them with the trim code. Bit i carries 2^i units and sinks them from `itn` (the mirror's diode side) when `t<i>` is high, or from `itp` (the output side) when it is low. One more unit is always sunk from `itp`. The current difference is therefore 2 units × (code − 16), code 10000 gives no correction, and the common mode of the first stage does not move with the code. A higher code sinks more from the diode side, raises `itp` and lowers the amplifier output. In closed loop this shows up as a larger `vb − va`.

One unit is about 105 pA, so one LSB is about 0.35 mV at the amplifier input and 3.7 mV at `vref`. The block draws 7.7 nA from its own supply pin and sinks 3.4 nA through the amplifier load, 10.9 nA in all at typical.

## How it works

The units are mirrored from a reference current that must track the input pair's gm rather than the core current. The input pair runs in weak inversion from a tail that follows the PTAT core current, so its gm is nearly flat. In runs without the DAC, 100 pA from an ideal source into `itn` moved `vb − va` by 0.164 to 0.170 mV over all corners and temperatures, which puts the fall of gm from 0 to 70 C at 2.5 to 2.7 %. A unit current taken from `vg` would grow by 25 % over the same range and leave a temperature drift in every calibrated part.

The reference is one `nfet_01v8` follower on `va` (XMF1 to XMF4) into 46.6 MΩ of `res_xhigh_po` (XRF1 to XRF20). Its source voltage is `va` minus the follower's gate-source voltage. `va` falls with temperature, and in deep weak inversion the gate-source voltage falls too, by an amount that grows as the current density drops. The follower's width therefore sets the balance of the two. At 128/0.5 and about 6.8 nA the source voltage (0.32 V) falls by about 4 % from 0 to 70 C, which leaves the LSB flat within 1.3 % at every corner.

The follower's drain current flows through a 2:1 PMOS mirror (XMPD1, XMPD2 and XMPC) into a replica of 32 NMOS units (XMR1 to XMR32), whose gate `nref` drives the 32 DAC units. Identical 1/3 units in the replica and the DAC keep the ratio exact at any temperature. The units sit in deep weak inversion at about 0.1 nA, where matching depends only on gate area.

Three additions keep the DAC steady:

- Each bit's units have an NMOS cascode (XMK0 to XMK4, and XMKC for the offset unit) with its gate on `va`, so the unit drains stay near 0.31 V while `itn` and `itp` follow the supply.
- The mirror copy has a PMOS cascode XMPK with its gate on `pc`. The copy then sees the difference of two source-gate voltages (about 0.19 V) at any supply.
- Two small PMOS devices on `vg` (XMPL1, XMPL2) feed the reference leg. They pass about three times its current while the core runs and cut the DAC off when the core stops.

The switches are minimum `nfet_01v8` pairs driven by `t<i>` and `t<i>_b` from `lt_ctrl`. Both sides of a pair sit at nearly the same voltage, so an open switch passes no current.

## Ports

| Port | Connects to | Notes |
|---|---|---|
| `vdd`, `vss` | supply and ground | 7.7 nA at tt 27 C, 7.2 to 8.1 nA over the corners |
| `vg` | mirror gates of `lt_core` | gates of XMPL1 and XMPL2 only, 0.14 pF |
| `va` | emitter of Q1, amplifier input | follower and cascode gates, 0.17 pF, no DC current |
| `t0` to `t4`, `t0_b` to `t4_b` | trim drivers in `lt_ctrl` | full-swing logic levels |
| `itn` | drain of the `va`-side input device | sinks `code` units |
| `itp` | drain of the other input device | sinks `32 − code` units |

## Sizes

| Devices | Size | Reason |
|---|---|---|
| XMF1 to XMF4 | `nfet_01v8` 4 × 32/0.5 | Low current density sets the temperature slope of the reference. L = 0.5 keeps the gate area on `va` small |
| XRF1 to XRF20 | `res_xhigh_po` 0.69 × 740 µm each, 46.6 MΩ | Sets the LSB. One strip more or less moves it by about 5 % |
| XMPL1, XMPL2 | `pfet_01v8` 0.5/20 in series | Smallest load on `vg`. W = 0.5 because 0.42/20 stops at ss |
| XMPD1, XMPD2, XMPC | `pfet_01v8` 2/10 | 2:1 ratio gives a 3.4 nA copy, which charges `nref` quickly at power-up. W = 2 avoids the 1 µm bin that stops at ss |
| XMPK | `pfet_01v8` 20/0.5 | Wide, so its source-gate voltage is about 0.19 V below the diode's |
| XMR1 to XMR32, 32 units | `nfet_01v8` 1/3 | 3 µm² gives σ(ΔI/I) of about 6 % in weak inversion, and keeps the gate capacitance on `nref` low |
| XMK0 to XMK4, XMKC | `nfet_01v8` 2^i × 2/0.5, 2/0.5 | Width in proportion to the bit current, so every unit drain sits at the same voltage |
| XS0N to XS4P | `nfet_01v8` 0.42/0.5 | Minimum switch, same as the drivers in `lt_ctrl` |

The follower resistor is 14.8 mm of 0.69 µm strip, about 3.6 times the length of R2 in the core. Its length is about 0.32 V divided by the follower current. Within the 15 nA budget the follower could take about 10.5 nA, which would shorten the resistor by a third and needs a follower 1.5 times as wide to keep the temperature slope.

## Results

The figures in this section were measured on the first cut, with 1/20 units and an 8:1 mirror, before the change described last in the design history. The LSB is set by the same unit current (the follower current divided by 64) in both, but the tables were not run again.

All figures come from scratch runs on the schematic with ngspice 45 and one thread. The main testbench joins `lt_core`, `lt_vout`, `lt_amp`, `lt_trim`, `lt_start` and `lt_ctrl` as `ip/lowtide.spice` does, with `lt_trim`'s supply through its own 0 V source. It sets `cal` = 0 and the code on `trim0` to `trim4` from sources through the drivers in `lt_ctrl`, and runs one `.op` a code. Because the loop forces `vb − va` to cancel the amplifier's total offset, `vb − va` at each code is the input-referred correction. The runs use `reltol=1e-6`, `vntol=1e-9`, `abstol=1e-16` and `gmin=1e-15`. The operating point is seeded on `vg`, `va`, `vb`, `vref` and `nbias` with values from a run without the DAC at the same corner and temperature, and also on `itn`, `itp`, `aout`, `xstart.kick` (0 V) and the DAC's `fs`, `pc`, `pl` and `nref`. Every result below has `vref` between 1.15 and 1.29 V and a total supply current between 260 and 395 nA. Each operating-point run costs 5 to 12 s of CPU time, of which about 5 s is the kit's `.lib` load.

### LSB and range

Codes 0, 8, 15, 16, 17, 24 and 31 were run at each corner and temperature (one run each, 5.8 to 9.1 s of CPU). The mid-scale LSB is half of `vb − va` from code 15 to code 17, the average LSB is the step from code 0 to code 31 divided by 31, and the range is `vb − va` at codes 0 and 31.

| Corner | Temperature | Mid-scale LSB at the input (mV) | Average LSB (mV) | LSB at `vref` (mV) | Range (mV) | Offset at code 16 (µV) |
|---|---|---|---|---|---|---|
| tt, 1.8 V | 0 C | 0.3526 | 0.3543 | 3.72 | −5.83 to +5.15 | −24 |
| tt, 1.8 V | 27 C | 0.3514 | 0.3528 | 3.71 | −5.79 to +5.15 | −21 |
| tt, 1.8 V | 70 C | 0.3553 | 0.3572 | 3.76 | −5.84 to +5.23 | −18 |
| ss, 1.62 V | 0 C | 0.3382 | 0.3395 | 3.56 | −5.59 to +4.93 | −36 |
| ss, 1.62 V | 27 C | 0.3368 | 0.3379 | 3.55 | −5.55 to +4.92 | −31 |
| ss, 1.62 V | 70 C | 0.3404 | 0.3420 | 3.58 | −5.60 to +5.00 | −26 |
| ff, 1.98 V | 0 C | 0.3669 | 0.3690 | 3.87 | −6.07 to +5.37 | −16 |
| ff, 1.98 V | 27 C | 0.3660 | 0.3677 | 3.87 | −6.03 to +5.37 | −14 |
| ff, 1.98 V | 70 C | 0.3703 | 0.3725 | 3.92 | −6.09 to +5.46 | −11 |

The range is not symmetric because code 16 sits 16 steps above code 0 and 15 below code 31, and because the correction itself moves the core current by up to 10 %, which bends the steps (see the INL below).

### Drift over temperature

The drift is the change of the LSB from its value at 27 C. The second pair of columns repeats the runs with the kit's body TC of `res_xhigh_po` restored in every block by `bench/restore_tc.py`, because ngspice leaves it out.

| Corner | Mid-scale LSB, 0 C | Mid-scale LSB, 70 C | With resistor TC, 0 C | With resistor TC, 70 C |
|---|---|---|---|---|
| tt, 1.8 V | +0.34 % | +1.11 % | +1.11 % | −0.66 % |
| ss, 1.62 V | +0.40 % | +1.05 % | +1.20 % | −0.75 % |
| ff, 1.98 V | +0.26 % | +1.18 % | +1.02 % | −0.55 % |

The average LSB drifts by at most 1.30 % (ff, 70 C). Every figure is inside ±2 %. The resistor TC scales the reference and the amplifier's tail alike, so it tilts the LSB only through the follower's current density. The follower was sized to sit between the two cases.

### Linearity

All 32 codes were run at three corners (8.3 to 11.7 s of CPU each). DNL and INL are in LSB against the average step.

| Corner | Steps (mV) | DNL | Largest INL | Monotonic |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.339 to 0.370 | −0.04 to +0.05 | 0.35 | yes |
| ss, 1.62 V, 0 C | 0.326 to 0.357 | −0.04 to +0.05 | 0.37 | yes |
| ff, 1.98 V, 70 C | 0.360 to 0.390 | −0.04 to +0.05 | 0.33 | yes |

The steps shrink smoothly from code 0 to code 31. A correction of −5.8 mV raises the core current by about 10 % and the input pair's gm with it, so the INL is a bow and not a fault of the DAC.

Mismatch was run on the DAC alone, because the whole circuit would add the amplifier's own offset to each sample. That testbench holds `itn` and `itp` at their working voltages with sources and reads the current in each. With the kit's `tt_mm` section and 20 fixed seeds (1 to 20) at 27 C and 1.8 V (6.6 s of CPU each), every sample is monotonic. The worst DNL is −0.28 and +0.26 LSB, the worst INL 0.19 LSB, and the DNL at the mid-scale carry has a standard deviation of 0.15 LSB. The unit current varies from 103 to 108 pA between samples.

In the same testbench without mismatch, the total sunk stays within 0.1 pA of 3.36 nA over all 32 codes at tt 27 C. At ff 70 C, `itn` sinks 0.36 pA at code 0, which is the DAC's leakage.

### Supply current and working point

The same corners were run without `lt_trim` (one code, 5.3 to 7.6 s of CPU each).

| Corner | Temperature | `lt_trim` supply pin (nA) | Total supply, without / with (nA) | `vref` at code 16, without / with (V) | Change of `vref` (mV) |
|---|---|---|---|---|---|
| tt, 1.8 V | 0 C | 7.77 | 271.9 / 282.9 | 1.22559 / 1.22513 | −0.46 |
| tt, 1.8 V | 27 C | 7.66 | 297.9 / 308.8 | 1.22487 / 1.22441 | −0.46 |
| tt, 1.8 V | 70 C | 7.49 | 336.9 / 347.6 | 1.22062 / 1.22015 | −0.47 |
| ss, 1.62 V | 0 C | 7.45 | 270.1 / 280.6 | 1.22577 / 1.22525 | −0.52 |
| ss, 1.62 V | 27 C | 7.34 | 296.1 / 306.5 | 1.22496 / 1.22446 | −0.50 |
| ss, 1.62 V | 70 C | 7.17 | 335.2 / 345.4 | 1.22057 / 1.22008 | −0.49 |
| ff, 1.98 V | 0 C | 8.09 | 273.8 / 285.3 | 1.22528 / 1.22484 | −0.44 |
| ff, 1.98 V | 27 C | 7.98 | 299.7 / 311.1 | 1.22462 / 1.22417 | −0.44 |
| ff, 1.98 V | 70 C | 7.81 | 338.6 / 349.8 | 1.22044 / 1.21998 | −0.46 |

The DAC adds 10.2 to 11.5 nA, within the 15 nA budget at every corner. At code 16 it moves `vref` by about −0.46 mV (−43 µV at the input). This is the amplifier's response to 1.7 nA more current in each load leg and not an imbalance of the DAC. In a run without the DAC, 1.56 nA from ideal sources in each leg moves `vb − va` by −41 µV. Calibration removes it.

### Supply

Codes 0, 16 and 31 were run at 1.62 and 1.98 V (one run each, 6.2 to 8.4 s of CPU).

| Corner | LSB at 1.62 V (mV) | LSB at 1.98 V (mV) | Change | `vref` change from 1.62 to 1.98 V at codes 0 / 16 / 31 (mV) |
|---|---|---|---|---|
| tt, 27 C | 0.3518 | 0.3537 | +0.51 % | +0.04 / +0.48 / +1.01 |
| ss, 0 C | 0.3395 | 0.3412 | +0.51 % | +0.05 / +0.45 / +0.89 |
| ff, 70 C | 0.3706 | 0.3725 | +0.50 % | +0.05 / +0.55 / +1.23 |

What remains is the follower's drain-induced threshold shift, because its drain follows the supply through the PMOS diode. At a full-scale code it adds up to ±0.7 mV to the line regulation of `vref`.

### Power-up at code 0

To check that the DAC at its largest imbalance cannot stop the core, the whole circuit was powered up on a 20 µs ramp with code 00000 held from the start and run for 2 ms. The core started and settled to the operating-point value at ss 0 C 1.62 V (`vref` 1.16634 V, 54.7 s of CPU) and at ff 70 C 1.98 V (`vref` 1.15498 V, 47.9 s of CPU).

## Operating-point hazards

An operating point that is seeded only on `vg`, `va`, `vb`, `vref` and `nbias` can settle in a false state. In these runs that happened at ff 0 C for the first operating point in a deck, and at tt 0 C for code 0. The false states were either the zero-current state or a solution with `vref` between 1.9 and 2.4 V and negative supply current, which no circuit can reach. Seeding `itn`, `itp` and `aout` as well, and the DAC's `fs` (0.33 V), `pc` (vdd − 0.85 V), `pl` (vdd − 0.02 V) and `nref` (0.35 V), found the working point in every run here. Check `vref` and the core current in any DC deck that holds a code.

The default tolerances are too loose for this block. With `reltol=1e-3`, `vb − va` at a given code differed from the result at tight tolerances by up to 0.1 mV, and `vref` by up to 1 mV. Use `reltol=1e-6` and `vntol=1e-9` whenever you read an offset or a line figure from an operating point.

## Caveats

- The calibration mode (`cal` high, amplifier as comparator) was not simulated with the DAC.
- Mismatch was run on the DAC alone and only at tt 27 C.
- The loop's phase margin was not run again with the DAC's 0.17 pF on `va` and 0.14 pF on `vg`.
- The absolute LSB follows the follower's source voltage and spans 0.337 to 0.370 mV over the corners, so the positive range at ss is 4.92 mV.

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
