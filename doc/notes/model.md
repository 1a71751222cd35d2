# Real-number model (lowtide)

`model/lowtide.sv` is a real-number SystemVerilog model of Lowtide for chip-level simulation. It gives `vref` as a function of temperature, supply and trim code, and it runs the real calibration logic: the module instances `rtl/lt_cal.sv` unchanged and feeds it a model of the core detector (`core_ok`) and of the amplifier used as a comparator (`cmp`). The start-up time, the calibration sequence, the code that calibration finds and the settling of `vref` after the loop recloses therefore follow the same clock edges as on silicon.

The model runs in Icarus Verilog 13 (`iverilog -g2012`) and lints clean in Verilator 5 with `--lint-only -Wall --timing`.

## Ports

| Port | Direction | Type | Meaning |
|---|---|---|---|
| `vdd` | in | `real` | supply (V) |
| `temperature` | in | `real` | die temperature (C), a model-only input |
| `clk` | in | `logic` | 100 kHz clock |
| `rst_n` | in | `logic` | active-low reset from the chip's power-on reset |
| `vref` | out | `real` | reference output (V) |
| `ready` | out | `logic` | calibration done |
| `cal` | out | `logic` | calibration in progress, amplifier used as comparator |
| `trim` | out | `logic [4:0]` | trim code |

## Parameters

Every parameter is `real`. The defaults are the fit at the typical corner (tt, 1.8 V, 27 C) made by `signoff sim signoff/lowtide.toml model --corner typical`. The `model` bench fits them again at each corner and writes them into its run folder as `model_parameters.svh` (the parameter-file format below) and `model_parameters.json`.

| Parameter | Default | Unit | Meaning | Fitted from |
|---|---|---|---|---|
| `T0` | 27.0 | C | reference temperature of the terms below | fixed |
| `VDD0` | 1.8 | V | reference supply of the terms below | the corner's supply |
| `VREF_BAL` | 1.22499 | V | `vref` at `T0` and `VDD0` with zero net input error | code 10000 at 0, 27 and 70 C, the error removed through `GAIN` |
| `TC1` | 9.21e-6 | V/C | first-order temperature term | the same three runs, a parabola through them |
| `TC2` | −7.70e-7 | V/C² | second-order temperature term | as `TC1` |
| `LINE` | 3.87e-4 | V/V | supply slope at `VDD0` | code 10000 at 1.62, 1.8 and 1.98 V, a parabola through them |
| `LINE2` | −1.46e-3 | V/V² | supply curvature | as `LINE` |
| `GAIN` | 10.56 | V/V | change of `vref` per volt of net input error, signed | least squares over the six held codes |
| `WEIGHT0` to `WEIGHT3` | 0.3627, 0.7152, 1.4178, 2.8117 mV | V | input-referred error of each trim bit when set | codes 10001, 10010, 10100 and 11000 against 10000 |
| `WEIGHT4` | 5.6342 mV | V | error of the top bit | the step from 01111 to 10000 plus the four lower weights |
| `OFFSET` | 0.0080 mV | V | amplifier offset at code 10000, `T0` and `VDD0` | `vb` − `va` at code 10000 |
| `OFFSET_TC` | 6.06e-7 | V/C | drift of the offset | as `OFFSET`, at 0, 27 and 70 C |
| `OFFSET_LINE`, `OFFSET_LINE2` | 4.54e-5, −1.34e-5 | V/V, V/V² | supply slope and curvature of the offset | as `OFFSET`, at 1.62, 1.8 and 1.98 V |
| `HALF_STEP` | 0.5 | LSB | half-step unit added while `cal` is high | the design's unit ratio, not fitted |
| `CMP_DELAY` | 5.0e-6 | s | delay of `cmp` after its input changes | not fitted |
| `VDD_ON` | 1.4 | V | supply at which the core start is armed | the floor of the extended range, fixed |
| `T_START` | 58.3e-6 | s | core start after `vdd` rises through `VDD_ON` | the `startup` deck with a 20 µs ramp, counted from the ramp's pass through 1.4 V |
| `VDD_OFF` | 1.2 | V | supply below which the core stops | not fitted |
| `TAU` | 20.0e-6 | s | time constant of `vref` settling | not fitted |
| `TIME_STEP` | 1.0e-6 | s | update step of the core and of `vref` | not fitted |

Two variables start from parameters and can be written by a testbench through the hierarchy before a power-up: `offset` (from `OFFSET`) and `cmp_delay` (from `CMP_DELAY`). The logic testbench uses them to run many offsets and comparator delays in one simulation.

## Equations

With ΔT = `temperature` − `T0`, s = `vdd` − `VDD0` and c the trim code:

```
dac(c)  = c[0]·WEIGHT0 + c[1]·WEIGHT1 + c[2]·WEIGHT2 + c[3]·WEIGHT3 + c[4]·WEIGHT4 − WEIGHT4
e       = offset + OFFSET_TC·ΔT + OFFSET_LINE·s + OFFSET_LINE2·s² + dac(c)
target  = VREF_BAL + TC1·ΔT + TC2·ΔT² + LINE·s + LINE2·s² + GAIN·e
cmp     = cal and (e − HALF_STEP·WEIGHT0 < 0), delayed by cmp_delay
```

The DAC error is zero at code 10000. `cmp` is high while the code is still too low, which is the sense that `lt_cal` expects, and the half step makes the search round to the code nearest the null. Outside `cal` the readout is disabled and `cmp` is low.

## Timing

The core is armed on the first time step that sees `vdd` at or above `VDD_ON`, and `core_ok` rises `T_START` later. If `vdd` falls below `VDD_ON` before that, the start is cancelled. Once running, the core stops on the first step with `vdd` below `VDD_OFF`. `core_ok` then falls and `vref` drops to 0 V at once. A restart again needs `vdd` to rise through `VDD_ON`. Because the core is updated every `TIME_STEP`, `core_ok` can rise up to one step after the exact crossing time plus `T_START`.

While the core runs and `cal` is low, `vref` moves toward `target` with the time constant `TAU`, so it settles after the start and after every reclose. While `cal` is high the loop is open and `vg` is held, and `vref` keeps the value it had when `cal` rose.

`core_ok` and `cmp` are written after the flops of `lt_cal` have sampled them in the same time step. A change that lands exactly on a clock edge is therefore seen on the next edge, in Icarus and in Verilator alike. `cmp` uses a transport delay, so each change of the comparator input appears `cmp_delay` later, however close together the changes come.

## Fit at a corner

The `model` bench (`bench/model.py`) fits the parameters at one corner from block runs and then checks the model against the transistors at that corner. Every run has the resistor temperature coefficient restored, as in the `tempco` bench, with tc1 taken at the corner's sheet resistance, so the temperature terms take it.

| Runs | What they give |
|---|---|
| Code held at 10000, 500 µs power-up at 0, 27 and 70 C | `VREF_BAL`, `TC1`, `TC2`, `OFFSET`, `OFFSET_TC` |
| Codes 01111, 10001, 10010, 10100 and 11000 held at the corner's temperature | `WEIGHT0` to `WEIGHT4`, `GAIN` |
| Code 10000 at 1.62 and 1.98 V | `LINE` |
| The `startup` deck, 20 µs ramp, C1 empty | `T_START` |
| The `powerup` deck with the logic through d_cosim, 20 µs ramp | the transistors' settled `vref`, code and ready time |

In a held run the loop drives the net input error to zero, so `vb` − `va` is that error with its sign turned. The fit orients it so that it rises with the code, and the comparator's null is where it is zero. The bit weights are taken about mid-scale, where calibration ends. The transistors' LSB at the bottom of the range is larger (0.383 mV at typical in a run that took the weights from code 00000, against 0.362 mV about mid-scale), so the model's `vref` at codes far below mid-scale is up to about 6 % of the distance from mid-scale off.

The model is then run in Icarus at the corner's supply and temperature with the same ramp, clock and reset, and the bench prints both settled values of `vref`, their difference `vref_error_mv`, both codes and both ready times, the model's trim reach below and above mid-scale (`trim_reach_mv`) and its LSB at the input (`step_mv`).

| Corner | Model `vref` | Transistor `vref` | Difference | Codes | Ready, model and transistors | Trim reach |
|---|---|---|---|---|---|---|
| typical | 1.2251 V | 1.2251 V | 0.0034 mV | 17, 17 | 1.007, 0.987 ms | 5.305 mV |
| slow_cold | 1.2251 V | 1.2251 V | 0.0165 mV | 17, 17 | 1.025, 0.985 ms | 5.238 mV |
| fast_hot | 1.2227 V | 1.2227 V | 0.0285 mV | 17, 17 | 0.989, 0.989 ms | 5.327 mV |

These came from `signoff sim signoff/lowtide.toml model --corner NAME` at each corner, one run each. The agreement is measured at the corner's own supply and temperature, which are fit points, so it shows that the model finds the transistors' code and holds their settled value. Away from the fit points the model follows its parabola in temperature and its straight line in supply. The model's ready comes up to 40 µs (four periods) after the transistors', because `T_START` is the time for the core current to settle within 10 % and the transistors' core detector fires earlier.

With the planted fault `trim_msb_eight_units` (the top bit of the trim DAC with eight units), the same bench at typical gave a trim reach of 2.87 mV against the row's 5 mV, and both the model and the transistors calibrated to code 21.

## Running the model

Compile the model with `rtl/lt_cal.sv` and your testbench:

```
iverilog -g2012 -Wall -Wno-timescale -o run.vvp your_tb.sv model/lowtide.sv rtl/lt_cal.sv
vvp -n run.vvp
```

Lint it with `make model-lint`, which runs `verilator --lint-only -Wall --timing --top-module lowtide model/lowtide.sv rtl/lt_cal.sv`. The logic testbench was also built and run in Verilator with `verilator --binary --timing -j 2 -Wno-fatal -Wno-lint -Wno-style --top-module lowtide_tb tests/rtl/lowtide_tb.sv model/lowtide.sv rtl/lt_cal.sv`. The `-Wno-lint` and `-Wno-style` options are for the testbench, not the model.

### Parameter file

The record targets take their parameters from a file named by `MODEL_PARAMS` (for example `make model-offsets MODEL_PARAMS=build/model/typical.svh`). The file holds one override a line, each ending in a comma, and it is pasted into the parameter list of the instance:

```
    .VREF_BAL(1.2227),
    .GAIN(11.0),
    .WEIGHT0(0.345e-3),
```

Give only the names in the parameter table and never `TIME_STEP`, which the records set themselves. A name that the model lacks, a repeated name or a missing comma stops the compile, and the target fails. Without `MODEL_PARAMS` the defaults are used.

## Logic testbench

`tests/rtl/lowtide_tb.sv` runs the model, and with it the real `lt_cal`, in Icarus. The bench drives a 100 kHz clock from time zero, ramps the supply from 0 V in 20 µs in steps of 0.1 µs and releases `rst_n` 50 µs after the supply crosses 1.55 V. Every case is a full power-up with reset unless the table says otherwise. The random cases use a fixed seed.

The expected time of `ready` comes from counted clock edges. The testbench notes the number of rising edges so far when `core_ok` rises and when `rst_n` is released, and takes the later of the two. From that point, the first edge loads `core_ok` into the synchroniser and the second passes it on. Four more edges count the high reads, then come 16 settle periods, 40 decision periods and 32 reclose periods, so `ready` must rise on edge 94 and `cal` first rises on edge 24. A supply dip or a reset moves the point, because the latest rise of `core_ok` and the latest release of `rst_n` are the ones counted.

The limit for a late comparator is 40 µs, four periods after `cal` rises. `lt_cal` samples `cmp` on the edge that ends period 5 of a decision, the edge on which `cal` falls, and uses it two edges later. A change that lands on that edge is already too late. Past the limit, and up to 80 µs, every decision reads the readout as it stood before `cal` rose, which is low, so every bit is cleared and the code ends at 00000 whatever the offset.

| Case | What it does | Checks |
|---|---|---|
| Random, 40 cases | offset uniform over ±8 mV at the input, temperature 0 to 70 C, supply 1.62 to 1.98 V | code within one step of the best code, `cal` on edge 24, `ready` on edge 94, `vref` within 0.1 mV of the target of the code found, `vref` within half a step plus 0.1 mV of the null where the offset is in range, no unknown output |
| Clock gate | one calibration, then 50 periods | the random checks, then `trim`, `cal`, `ready` and the sequence counter unchanged and no edge of `clock_gated` |
| Reset | `rst_n` low for 2 µs in the third decision with `cal` high | reset values during the pulse, five decisions after the release, and the random checks counted from the release |
| Dip | `vdd` to 1.0 V for 40 µs after three high reads of `core_ok`, then back to 1.8 V | `core_ok` low and the counter back at its wait value, `core_ok` rising twice, and the random checks counted from the second rise |
| Late cmp, 39 µs | comparator delay 1 µs short of the limit | the random checks |
| Late cmp, 41 µs | comparator delay 1 µs past the limit | code 00000, `ready` on edge 94, `vref` settled on the code, no unknown output |

The best code is the code in 0 to 31 whose net input error has the least magnitude, worked out from the model's weights. Past either end of the range it is 00000 or 11111.

The testbench prints one line for each case and one line for each failed check, and ends with `N passed, M failed`. It is part of `make test-rtl`, and `bench/logic.sh` runs it for the `logic` bench after the reset test and a Verilator lint of the model. That bench prints `failures = M` from the closing line, and exits with an error when the model does not lint, the testbench does not compile, crashes, or ends without the closing line.

### Results

| Run | Result |
|---|---|
| `signoff sim signoff/lowtide.toml logic --corner typical`, with the defaults fitted at typical | `failures = 0` (307 passed, 0 failed), `reset_unknowns = 0` |
| The same testbench built in Verilator | 312 passed, 0 failed. Verilator's `$random` draws other offsets, and more of them fall in range |
| `make test-rtl` | 515 passed, 0 failed, with the two `lt_cal` testbenches and the synthesis check |
| `bench/logic.sh` on a copy with the fault `lt_cal_cmp_polarity`, first defaults | `failures = 77` (229 passed), `reset_unknowns = 0` |
| The fault check of `signoff run signoff/lowtide.toml` in CI, defaults fitted at typical | `logic_bench` caught with 78 failures |

Every random case found the best code exactly. In the 41 µs case the code is 00000 against a best code of 01101, which is the expected outcome of a comparator that is too slow. The planted fault keeps the bit under test on the wrong sign of `cmp`. It leaves the reset test clean and fails at least one check in each of the 45 cases, the code check in 44 of them and the cleared-code check in the 41 µs case.

## Records

Three make targets run longer records on the model in Icarus and write a log and a results file into `build/model/`. Each ends with a line that counts its misses, and the target fails when that line is missing or a miss is counted. The results are kept either way.

| Target | What it runs | A miss is |
|---|---|---|
| `model-linearity` | each of the 32 codes forced with the logic in reset, at `T0` and `VDD0`, `vref` read after 20 `TAU` | a step of `vref` that does not go the way of the others (DNL ≤ −1) |
| `model-tempco` | each code at `T0`, then 0 to 70 C in 5 C steps, box-method TC | a TC above the specification's 60 ppm/C |
| `model-offsets` | 1000 power-ups at `T0` and `VDD0` with offsets drawn from a normal distribution (`$dist_normal`, seed 1, mean 0, σ 1.333 mV) | a code more than one step from the best code, or no `ready` |

`MODEL_SAMPLES`, `MODEL_SEED`, `MODEL_MEAN_UV` and `MODEL_SIGMA_UV` set the size, seed, mean and σ (in µV) of the offset record. The default σ is a third of the 4 mV raw offset that the trim range is sized for.

These figures came from `make model-records`, which used the default parameters, the fit at typical.

| Record | Figure | Value |
|---|---|---|
| Linearity | LSB at `vref` | 3.7282 mV |
| | span, code 00000 to 11111 | 1.161741 to 1.277315 V |
| | worst DNL and INL | 0.095 and 0.063 LSB |
| | step from 01111 to 10000 | 3.4985 mV, the transistors' own mid-scale step |
| Tempco | box TC at code 10000 | 17.66 ppm/C |
| | range over the codes | 16.89 (11111) to 18.57 ppm/C (00000) |
| Offsets | `vref` before calibration, mean and 3σ | 1.224955 V, 3.41 % |
| | `vref` after calibration, mean and 3σ | 1.225003 V, 0.265 % |
| | worst residual | 1.904 mV at `vref` (0.499 LSB) at an offset of −0.534 mV |
| | codes off the best | 9 of 1000, each one step off, none beyond |
| | misses | 0 |

The nine samples one step off the best code have offsets near the step from 01111 to 10000, which is smaller than the others. The search decides the top bit against the half-step threshold of an average step, so an offset within a few µV of that threshold can end one code from the least residual.

## What the model leaves out

- Noise, supply rejection and any small-signal behaviour. `vref` follows one first-order pole and does not ring.
- The start-up circuit. The core starts at a fixed time after the supply threshold, so the zero-current and latched states, C1's charge and the ramp shape do not appear.
- The core detector's own thresholds and delay, which are taken as `VDD_ON`, `VDD_OFF` and `T_START`.
- Any drift of the trim step with temperature. The weights are flat, and only `OFFSET_TC` moves the null.
- Disturbance of the held `vg` at the reclose, and any comparator offset apart from the amplifier's own.
- Supply current, the output's source resistance and its load.
- The flop setup time of `lt_cal`. In the model a `cmp` change just before the sampling edge still counts.

## Agreement off the fit

The `model` row compares the model with the transistors at two points that the fit does not use, at every corner: a calibration at 35 C and 1.7 V and one at 50 C and 1.5 V, each run on both sides. The second lies in the extended range below 1.62 V. The agreement at the corner's own point, which is a fitted point, is printed apart as `fit_vref_error_mv`. The supply terms are fitted over 1.62 to 1.98 V only, because the output leg's loss below about 1.45 V is a knee that a parabola through 1.4 V misplaced by up to 9.6 mV at 1.5 V (CI run of commit `bf960ed`). After the fit moved to 1.62, 1.8 and 1.98 V, `signoff sim signoff/lowtide.toml model` gave 0.892, 0.785 and 0.896 mV at typical, slow_cold and fast_hot, and 0.0003 to 0.028 mV at the fitted points. The model does not show the loss at 1.4 V that the `floor` rows show.
