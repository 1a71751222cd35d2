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

Every figure below comes from the bench named in its row, run on the schematic (the `ip/` netlists with estimated wire loads and junction areas). No block is drawn yet, so no figure comes from an extraction, and the behavioural model is not built, so none comes from the model. Limits are the specification's.

| Figure | Limit | Result, worst case | Where | Run |
|---|---|---|---|---|
| Settled Vref after power-up and calibration | 1.14 to 1.26 V | 1.2175 to 1.2243 V | every corner, both ramps, both start-up charges | `powerup` |
| Supply current after ready | at most 400 nA | 310.9 nA | typical, 1.8 V, 27 C | `powerup` |
| Ready after the supply crosses 1.62 V | at most 2 ms | 0.989 ms | fast_hot, 20 us ramp | `powerup` |
| Vref at ready against its settled value | at most 0.5 % | 1.6e-7 % | slow_cold | `powerup` |
| Start-up circuit current after ready | at most 2 nA | 0.0125 nA | fast_hot | `powerup` |
| Core start-up after the supply crosses 1.62 V, logic in reset | at most 500 us | 61.9 us | slow_cold, 20 us ramp | `startup` |
| Loop phase margin, Miller capacitor connected | at least 50 deg | 70.9 deg (79.3 at slow_cold) | fast_hot | `loop` |
| Vref spread after calibration, sigma over mean of 20 seeds | at most 0.667 % (3 sigma 2 %) | 0.473 % | typical, mismatch | `trim` |
| Vref spread before calibration | printed only | 0.992 % | typical, mismatch | `trim` |
| Temperature coefficient after calibration, 0 to 70 C, resistor TC restored | at most 60 ppm/C | 17.96 ppm/C (12.3 at fast_hot) | slow_cold | `tempco` |
| Temperature coefficient at typical (stretch) | at most 30 ppm/C | 14.85 ppm/C | typical | `tempco` |
| Vref change over 1.62 to 1.98 V | at most 3 mV | 0.972 mV | fast_hot | `line` |
| Supply rejection at 1 kHz (stretch) | at least 40 dB | 39.8 dB, missed (47.2 at typical) | slow_cold | `psrr` |
| Unknown outputs of the logic after reset | 0 | 0 | Icarus | `logic` |
| Vref after a dip to 0.6 V for 50 us | 1.14 to 1.26 V | 1.2175 to 1.2243 V | every corner | `repower` |
| Ready after the supply rises again | at most 2 ms | 0.988 ms | typical | `repower` |
| Core current and Vref 1 ms after release from `vg` = 0.05 V | 0.7 to 1.4 of VT ln 8 / R1, 1.1 to 1.35 V | 1.035, 1.2175 V | fast_hot | `latch` |

Every row comes from `signoff run signoff/lowtide.toml`, which `make test` runs in CI, on the schematic. The model agreement, the logic bench around the model and the OpenROAD flow of `lt_cal` are not built yet, and their rows stand in `signoff/pending` with the drawn blocks and the remaining planted faults. The guard rows (drop across R1 over VT ln 8 between 0.7 and 1.4, Vref between 1.1 and 1.35 V) hold in every run of `startup`, `loop`, `line` and `psrr`.

## Blocks

| Block | File | Ports |
|---|---|---|
| `lt_core` | `ip/lt_core.spice` | `vdd vss vg va vb vref vbe` |
| `lt_vout` | `ip/lt_vout.spice` | `vbe vss` |
| `lt_amp` | `ip/lt_amp.spice` | `vdd vss va vb vg nbias itp itn cal cal_b aout` |
| `lt_trim` | `ip/lt_trim.spice` | `vdd vss vg va t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b itp itn cal` |
| `lt_start` | `ip/lt_start.spice` | `vdd vss vg nbias` |
| `lt_ctrl` | `ip/lt_ctrl.spice` | `vdd vss cal trim0 trim1 trim2 trim3 trim4 cal_b t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b aout vg nbias cmp core_ok` |
| `lowtide` | `ip/lowtide.spice` | `vdd vss vdd_start vss_start vref cal trim0 trim1 trim2 trim3 trim4 cmp core_ok` |
| `lt_cal` | `rtl/lt_cal.sv` | `clk rst_n core_ok cmp` in, `cal trim[4:0] ready` out |

The start-up block has its own supply and ground pins (`vdd_start`, `vss_start`), which you tie to `vdd` and `vss` at the chip level. `vref` is unbuffered, with about 15 MOhm of source resistance, so load it only with a gate and capacitance.

The calibration runs in clock periods of 10 us from a 100 kHz clock. After `rst_n` is released, the logic waits for `core_ok` high on four edges in a row, lets the loop settle for 16 periods, and makes five decisions of 8 periods each, MSB first. In each decision `cal` is high for periods 2 to 5, and the loop is closed for the other four. While `cal` is high the trim DAC adds half a step to the comparison, so the code found leaves at most about half a step of offset. The loop then closes for 32 periods, and `ready` rises about 0.95 ms after the supply crosses 1.62 V. Any release of `rst_n` calibrates again.

## Using the project

The project needs these tools on the machine: ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, Yosys with `read_slang`, the sky130A PDK under `$PDK_ROOT`, Python 3, GNU make, and `signoff`, the team's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failure is on the list in `signoff/pending`.

On a fresh machine, these two commands do all the set-up that they need:

| Command | What it does |
|---|---|
| `make main` | Builds the d_cosim library and runs the whole-circuit power-up with calibration at the typical corner, for both ramps and both start-up charges, and prints its figures |
| `make test` | Builds, runs the project's own tests (ending with `N passed, N failed`), then `signoff run` on every configuration in `signoff/` |

`make BENCH CORNER=NAME` runs one bench at one corner through `signoff sim`, for example `make startup CORNER=slow_cold`. The benches are `powerup`, `startup`, `repower`, `latch`, `loop`, `line`, `psrr`, `trim`, `tempco` and `logic`. CI runs `.ci/run`, which installs what it uses and calls `make test` with an empty home folder.

## Files

| Folder | Holds |
|---|---|
| `ip/` | One hand-written subcircuit a block, and the top level `lowtide.spice` |
| `rtl/` | `lt_cal.sv`, its d_cosim wrapper and their make rules |
| `bench/` | ngspice decks, the measurement scripts and the `tempco` and `logic` commands |
| `tests/` | Tests of the measurements and the logic, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design notes |

The resistor `res_xhigh_po` has no temperature coefficient in ngspice. The `tempco` command restores the PDK's stated tc1 and tc2 by scaling every `res_xhigh_po` length in its copy of the netlist, one run a temperature, so its figures include the coefficient and the other benches' do not.
