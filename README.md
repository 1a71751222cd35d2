# Lowtide

Lowtide is an always-on 1.2 V class bandgap reference for SKY130 that draws about 310 nA and nulls the offset of its own error amplifier at every power-up. It serves the signal-detect and power-sequencing domain of an optical transceiver, which stays alive while the link sleeps. A weak-inversion PTAT core over a 1:8 `pnp_05v5` pair sets the current, a two-stage Miller amplifier holds the core in balance, and an output branch adds the PTAT current times R2 to the Vbe of Q3. A zero-quiescent start-up circuit kicks the core out of its zero-current state while the supply ramps and then draws only leakage. After the core runs, the calibration logic turns the amplifier into a comparator, finds a 5-bit trim code by successive approximation, closes the loop again, raises `ready` and stops its own clock.

```
                vdd ──────────┬──────────────┬────────────────────┬────────────┐
                              │              │                    │            │
   ┌──────────┐   vg    ┌─────┴─────┐  vbe   ┌┴──────────┐   ┌─────┴────┐  ┌────┴─────┐
   │ lt_start ├────────►│  lt_core  ├───────►│  lt_vout  │   │ lt_trim  │  │ lt_ctrl  │
   │ C1 kick  │◄─nbias─┐│ P1 P2 P3  │        │    Q3     │   │ 5-bit    │  │ drivers  │
   └──────────┘        ││ R1 R2 2:16│        └───────────┘   │ flat I   │  │ hold sw  │
                       │└──┬─────┬──┴─ vref                  └────┬─────┘  │ readout  │
                       │ va│     │vb                              │itp,itn │ core-ok  │
                       │ ┌─┴─────┴──────────┐                     │        └─┬──┬──┬──┘
                       └─┤      lt_amp      │◄────────────────────┘      cal │  │  │
                         │ NMOS pair, CS,   │◄── cal, cal_b ─────────────────┘  │  │
             vg ◄── hold─┤ Cc+Rz, switches  ├── aout ──► readout ── cmp ────────┼──┤
                         └──────────────────┘                                   │  │
                       ┌─────────────────────────────────────────────┐          │  │
    clk, rst_n ───────►│ lt_cal (SystemVerilog, d_cosim in benches)  │◄─ core_ok┘  │
                       │ SAR on trim[4:0], cal, ready, clock gate    │◄─ cmp ──────┘
                       └─────────────────────────────────────────────┘
```

## Results

The figures below come from `signoff run signoff/lowtide.toml` in one CI run (`.ci/run`, empty home folder) of a clean clone of commit `105bcba`, which exited 0 with SIGNOFF OPEN on `lowtide` (only the two pending floor rows failed) and SIGNOFF PASS on `lt_core`, `lt_amp` and `lt_start`. In every bench `lt_core`, `lt_amp` and `lt_start` are their extracted layouts (Magic, capacitance only), and `lt_vout`, `lt_trim` and `lt_ctrl` are their schematics with estimated wire loads and junction areas. signoff prints such rows as "on the schematic" because not every block is drawn. Limits are the specification's, and the rows marked "own" are the project's. The datasheet, `doc/datasheet.md`, gives the same figures with their source.

| Figure | Limit | Result, worst case | Where | Run |
|---|---|---|---|---|
| Settled Vref after power-up and calibration | 1.14 to 1.26 V | 1.2203 to 1.2265 V | every corner, both ramps, both start-up charges | `powerup` |
| Supply current after ready | at most 400 nA | 311.2 nA | typical, 1.8 V, 27 C | `powerup` |
| Ready after the supply crosses 1.62 V | at most 2 ms | 0.989 ms | fast_hot, 20 us ramp | `powerup` |
| Vref at ready against its settled value | at most 0.5 % | 1.7e-6 % | slow_cold, 1 ms ramp | `powerup` |
| Start-up circuit current after ready | at most 2 nA | 0.0125 nA | fast_hot | `powerup` |
| Residual input offset after calibration (own) | at most 0.35 mV | 0.048 mV, code 16 at every corner | fast_hot | `powerup` |
| Core start-up after the supply crosses 1.62 V, logic in reset | at most 500 us | 72.0 us | slow_cold, 20 us ramp, C1 at half supply | `startup` |
| Loop phase margin, Miller capacitor connected | at least 50 deg | 74.1 deg (79.2 at best) | fast_hot | `loop` |
| Vref spread after calibration, sigma over mean of 20 seeds | at most 0.667 % | 0.350 % | typical, mismatch | `trim` |
| Vref spread before calibration | printed only | 1.034 % | typical, mismatch | `trim` |
| Temperature coefficient after calibration, 0 to 70 C, resistor TC restored | at most 60 ppm/C | 13.9 ppm/C | fast_hot | `tempco` |
| Temperature coefficient at typical (stretch) | at most 30 ppm/C | 12.3 ppm/C | typical | `tempco` |
| Temperature coefficient over 10 mismatch samples, each calibrated (own) | at most 60 ppm/C | 51.2 ppm/C (11.4 at best) | typical, mismatch | `tempco` |
| Trim step drift over 0 to 70 C (own) | at most 2 % | 1.31 % | fast_hot | `trimstep` |
| Vref change over 1.62 to 1.98 V | at most 3 mV | 0.57 mV | slow_cold | `line` |
| Supply rejection at 1 kHz (stretch), code 10000 | at least 40 dB | 45.9 dB (57.1 at best) | slow_cold | `psrr` |
| Model against transistors, settled Vref, at 35 C and 1.7 V and at 50 C and 1.5 V | at most 3 mV | 0.896 mV (0.028 mV at the fitted point) | fast_hot | `model` |
| Model's trim reach below and above code 10000 (own) | at least 5 mV | 5.26 mV | slow_cold | `reach` |
| Unknown outputs of the logic after reset, failed checks of its testbench | 0 | 0 and 0 | Icarus | `logic` |
| Routing, DRC and antenna violations of `lt_cal` | 0 | 0 | sky130_fd_sc_hd | `flow` |
| Setup and hold slack of `lt_cal`, 5 % derate | at least 0 ns | 4997.7 and 0.194 ns | slow and fast Liberty | `flow` |
| Vref after a dip to 0.6 V for 50 us (own) | 1.14 to 1.26 V | 1.2203 to 1.2265 V | every corner | `repower` |
| Core start-up after a 1 ms fall to 0 V (own) | at most 500 us | 71.4 us | slow_cold | `discharge` |
| Largest node excursion beyond the rails, every transient (own) | at most 0.3 V | 0.088 V | fast_hot | `powerup`, `startup` |

### Extended supply range

The specification's supply range is 1.62 to 1.98 V. The project's own rows hold the range down to 1.4 V, for a power-sequencing domain whose supply sags (`doc/notes/supply_floor.md`).

| Figure | Limit | Result, worst case | Where | Run |
|---|---|---|---|---|
| Power-up to 1.4 V with reset released at 1.35 V: residual after calibration | at most 0.35 mV | 0.045 mV, code 16 | slow_cold | `powerup` |
| The same: settled Vref, ready | 1.14 to 1.26 V, at most 2 ms | 1.1997 to 1.2203 V, 0.985 ms | every corner | `powerup` |
| Vref at 1.4 V with the code from a 1.8 V calibration held, against 1.8 V | at most 3 mV | 24.1 mV, missed (11.1 typical, 5.6 slow_cold) | fast_hot | `floor` |
| Vref through a sag from 1.8 V to 1.4 V and back, code held, reset released | at most 3 mV | 20.5 mV, missed (11.1 typical, 6.7 slow_cold) | fast_hot | `sag` |
| Ready and the code through the sag | ready high, code unchanged | ready high, code unchanged | every corner | `sag` |
| Bias leg current over the core current at 1.8 and 1.4 V | 0.364 to 0.728 | 0.510 to 0.532 | every corner | `floor` |

The amplifier now holds its offset from 1.8 V to 1.4 V within 0.03 mV. The loss that is left at 1.4 V is the output leg P3, which has only 0.18 V across it. The low-voltage cascode mirror that would make the three legs match was built but is not landed (`doc/notes/core_cascode.md`), so the two held-code rows stay on the pending list with these figures. The chip's power-on reset must release below the lowest supply at which you use the reference and assert above the supply at which the core stops, or a sag resets the code and the part calibrates again.

The residual after calibration is within one step over mismatch (at most 0.199 mV over the CI samples at slow_cold and fast_hot) but not yet within half a step plus noise over more samples (`residual_half_step` on the pending list). The supply current at fast_hot is above 400 nA (about 419 nA, and about 469 nA with the resistor TC restored in an earlier run, `doc/notes/resistor_tc.md`). The specification binds it at typical only. The supply rejection away from code 10000 is on the pending list (`psrr_codes`).

Five planted faults run in every `signoff run`, each a patch in `tests/faults/` applied to a copy of the project:

| Fault | Slip | Caught by |
|---|---|---|
| `startup_feedback_on_vg` | the start-up feedback device's gate on `vg` instead of `nbias`, in schematic and layout | row `startup_guard_current` |
| `discharge_gate_on_vdd` | the start-up discharge device's gate on `vdd` instead of `vss`, in schematic and layout, so it shunts the kick | row `startup_guard_current` |
| `trim_msb_eight_units` | the trim DAC's top bit built with eight units instead of sixteen | row `model_trim_reach` of the `reach` bench (the reach falls to 2.84 to 2.87 mV) |
| `lt_cal_cmp_polarity` | the calibration logic keeps the bit under test on the wrong sign of `cmp` | row `logic_bench` (77 failed checks) |
| `lt_core_q1_unit_on_q8` | one Q1 unit of the drawn pnp array wired to Q8 | LVS of `signoff/lt_core.toml` |

## Drawn blocks

| Block | Area | Layout | Checked by |
|---|---|---|---|
| `lt_core` | 162.6 × 111.9 um, 18,184 um² | `layout/lt_core.tcl`, picture `doc/lt_core.png` | `signoff/lt_core.toml`: DRC, LVS, settled Vref on the extraction, planted layout fault |
| `lt_amp` | 20,137 um² | `layout/lt_amp.tcl`, picture `doc/lt_amp.png` | `signoff/lt_amp.toml`: DRC, LVS, phase margin on the extraction |
| `lt_start` | 25.9 × 38.0 um, 980 um² | `layout/lt_start.tcl`, picture `doc/lt_start.png` | `signoff/lt_start.toml`: DRC, LVS, core start-up on the extraction |

Each script places the kit's generated devices in Magic and wires them. The pnp array of `lt_core` is common-centroid with Q1's two units at its centre and a ring of dummies, the mirror sits in its own n-well with its three legs interleaved and dummy rows at both ends, and R1 and R2 are interdigitated in one array of identical strips with a dummy at each end. Every `signoff run` rebuilds the layouts from the scripts and simulates their extraction. The pictures are made by `make pictures`.

## Blocks

| Block | File | Ports |
|---|---|---|
| `lt_core` | `ip/lt_core.spice` | `vdd vss vg va vb vref vbe` |
| `lt_vout` | `ip/lt_vout.spice` | `vbe vss` |
| `lt_amp` | `ip/lt_amp.spice` | `vdd vss va vb vg nbias itp itn cal cal_b aout` |
| `lt_trim` | `ip/lt_trim.spice` | `vdd vss vg va vb t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b itp itn cal` |
| `lt_start` | `ip/lt_start.spice` | `vdd vss vg nbias` |
| `lt_ctrl` | `ip/lt_ctrl.spice` | `vdd vss cal trim0 trim1 trim2 trim3 trim4 cal_b t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b aout vg nbias cmp core_ok` |
| `lowtide` | `ip/lowtide.spice` | `vdd vss vdd_start vss_start vref cal trim0 trim1 trim2 trim3 trim4 cmp core_ok` |
| `lt_cal` | `rtl/lt_cal.sv` | `clk rst_n core_ok cmp` in, `cal trim[4:0] ready` out |

The start-up block has its own supply and ground pins (`vdd_start`, `vss_start`), which you tie to `vdd` and `vss` at the chip level. `vref` is unbuffered, with about 15 MOhm of source resistance, so load it only with a gate and capacitance.

The calibration runs in clock periods of 10 us from a 100 kHz clock. After `rst_n` is released, the logic waits for `core_ok` high on four edges in a row, lets the loop settle for 16 periods, and makes five decisions of 8 periods each, MSB first. In each decision `cal` is high for periods 2 to 5, and the loop is closed for the other four. While `cal` is high the trim DAC adds half a step to the comparison, so the code found leaves about half a step of offset at most, plus the comparator's own error. The loop then closes for 32 periods, and `ready` rises about 0.95 ms after the supply crosses 1.62 V. Any release of `rst_n` calibrates again.

## Using the project

The project needs these tools on the machine: ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, Yosys with `read_slang`, OpenROAD with the OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen and KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3, GNU make, and `signoff`, the team's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

On a fresh machine, these two commands do all the set-up that they need:

| Command | What it does |
|---|---|
| `make main` | Builds the d_cosim library and runs the whole-circuit power-up with calibration at the typical corner, for both ramps and both start-up charges, and prints its figures |
| `make test` | Builds the d_cosim library and the layouts, runs the project's own tests (ending with `N passed, N failed`), then `signoff run` on every configuration in `signoff/` |

`make BENCH CORNER=NAME` runs one bench at one corner through `signoff sim`, for example `make startup CORNER=slow_cold`. The benches are `powerup`, `startup`, `repower`, `discharge`, `latch`, `loop`, `line`, `psrr`, `trim`, `trimstep`, `tempco`, `floor`, `sag`, `reach`, `logic` and `model`. CI runs `.ci/run`, which installs what it uses and calls `make test` with an empty home folder. On a quiet 8-core machine the whole run takes about 11.5 minutes (`doc/notes/cpu_time.md`). These targets run outside CI:

| Command | What it does |
|---|---|
| `make flow` | Takes `lt_cal` through the stock OpenROAD flow on sky130_fd_sc_hd into `build/flow/` and prints its violations and slacks (the `flow` bench runs the same script) |
| `make model-records` | Runs the model's long records in Icarus (trim DAC linearity over the 32 codes, `vref` over temperature at every code, calibration over 1000 offsets) into `build/model/`, with the default parameters or `MODEL_PARAMS=FILE` |
| `make model-lint` | Lints the model in Verilator |
| `make plots` | Installs matplotlib with pip for `python3` and draws the datasheet's plots from a whole sign-off run (`RUNS=build/signoff/lowtide` by default) into `doc/` |
| `make pictures` | Draws the pictures of the drawn blocks from their layouts |

The corner crossings run through `signoff sim bench/crossings.toml` (see `doc/notes/crossings.md`), and the noise estimates and the resistor-coefficient runs through `signoff sim bench/records.toml` (`noise`, `noise_cmp`, `tc_effect`; see `doc/notes/noise.md` and `doc/notes/resistor_tc.md`).

## Files

| Folder | Holds |
|---|---|
| `ip/` | One hand-written subcircuit a block, and the top level `lowtide.spice` |
| `layout/` | One Magic Tcl script a drawn block, and the script that draws their pictures |
| `rtl/` | `lt_cal.sv`, its d_cosim wrapper and their make rules |
| `model/` | The real-number SystemVerilog model `lowtide.sv`, its record testbench and make rules |
| `flow/` | The OpenROAD flow script of `lt_cal`, its settings and constraints |
| `bench/` | ngspice decks, the measurement scripts, the `tempco`, `trimstep`, `model` and `logic` commands, and the configurations `crossings.toml` and `records.toml` run outside CI |
| `tests/` | Tests of the measurements and the model fit, the logic testbenches in `tests/rtl/`, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The whole-circuit configuration, one configuration a drawn block, the locked limits and the pending list |
| `doc/` | Datasheet, design review table, design notes, the plot script and the pictures |

The resistor `res_xhigh_po` has no temperature coefficient in ngspice. The `tempco`, `trimstep`, `floor`, `reach` and `model` commands restore the PDK's tc1 (at the corner's sheet resistance) and tc2 by scaling every `res_xhigh_po` length in their copy of the netlist, one run a temperature, so their figures include the coefficient and the other benches' do not. Their held-code points after the first of each chain start from an operating point seeded with the nodes of the point before (`doc/notes/benches.md`). Every run uses gear integration, set in `[spice]` of each configuration, because the default trapezoidal rule moved the start-up time by 5 us when its tolerance was tightened and once left a re-power run in a false state.
