# Flow of the calibration logic (lt_cal)

The calibration logic in `rtl/lt_cal.sv` is taken to a routed layout by the stock OpenROAD-flow-scripts (ORFS) installed in `$FLOW_HOME`, on the sky130hd platform with the `sky130_fd_sc_hd` cells. `flow/run.sh` runs the whole flow, times the final layout at the slow and fast corners with a 5 % derate, and prints three figures. The design settings are in `flow/config.mk` and the constraints in `flow/constraint.sdc`. You can start it in any of these ways:

| Command | Use |
|---|---|
| `bash flow/run.sh` | by hand, from the project's root |
| `make flow` | through `flow/Makefile.inc`, which the top Makefile includes |
| `signoff sim signoff/lowtide.toml flow --corner typical --out build/flow_signoff` | the sign-off bench `flow` alone |

## What the script runs

The script empties the ORFS folders in `build/flow/` and then calls the ORFS Makefile once for each stage: `synth`, `floorplan`, `place`, `cts`, `route` and `finish`. Each stage's output goes to `build/flow/STAGE.log`, and ORFS keeps its own logs, reports and results under `build/flow/{logs,reports,results}/sky130hd/lt_cal/base/`. Nothing is written into `$FLOW_HOME`. After `finish`, the platform's KLayout DRC deck is run on the final GDS through the ORFS target `drc`. The flow's own `lvs` target is not used, because it fails as installed.

The script then writes `build/flow/final_sta.tcl` and runs it in `openroad` on `6_final.odb`. That session loads both corners, with the Liberty files that it asks ORFS for from `flow/config.mk`, reads `flow/constraint.sdc`, sets the 5 % derate again, propagates the clock and reads the flow's extracted `6_final.spef`. It prints the worst setup and hold slack of each corner, the worst paths of each path group, and the result of `check_antennas`. Its log is `build/flow/final_sta.log`. Under sign-off, every log is also copied into the bench's own folder.

| Figure | Meaning |
|---|---|
| `violations` | violations left by the detailed router (its report, checked against the count in its log), plus KLayout DRC results on the final GDS, plus antenna violations from `check_antennas` on the final database |
| `setup_slack_ns` | worst late check over both corners: setup, recovery, clock gating and output delay |
| `hold_slack_ns` | worst early check over both corners: hold, removal and clock gating |

The script exits non-zero with a line starting `flow: error:` when a stage fails, a report or log is missing, a count can't be parsed, or a corner has no constrained path. It never prints a figure in that case.

## Corners

| Corner | Liberty file | Use |
|---|---|---|
| `slow` | `sky130_fd_sc_hd__ss_n40C_1v60` | setup repair and timing |
| `fast` | `sky130_fd_sc_hd__ff_n40C_1v95` | hold repair and timing |

Both files come from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib`. The flow gets them through `CORNERS = slow fast` with `SLOW_LIB_FILES` and `FAST_LIB_FILES`, so every repair step after synthesis sees both. Synthesis itself maps with the platform's typical Liberty, which is the ORFS default. The cold slow file was chosen over `ss_100C_1v60` because these cells are slower cold at 1.60 V (an `inv_2` rises in 34 ps against 27 ps at the smallest load). Note that both corners share the one parasitic extraction that ORFS makes with the platform's rules, so no minimum or maximum RC corner is applied.

## Floorplan

| Item | Value |
|---|---|
| Die | 60 × 60 µm |
| Core | (4.6, 5.44) to (55.2, 54.4) µm, 18 rows of `unithd` |
| Placement density | 0.5 |
| Cells after synthesis | 60 (18 flip-flops, one `dlxtn_1` latch), 744 µm², 30 % of the core |
| Cells after routing | 115 (30 taps, 12 clock-tree cells, 10 port buffers, 2 hold buffers, one fanout buffer on `rst_n`), 1,189 µm², 48 % of the core |

The pins, the power grid and the tap cells are the platform's defaults.

## Constraints

| Constraint | Value |
|---|---|
| Clock `clk` | 10000 ns (100 kHz) |
| Input delay on `rst_n`, `core_ok`, `cmp` | 2000 ns maximum (a fifth of the period), 0 minimum |
| Output delay on `cal`, `trim[4:0]`, `ready` | 2000 ns maximum, 0 minimum |
| Input drive | `sky130_fd_sc_hd__buf_2` |
| Output load | 10 fF |
| Hold checks from `core_ok`, `cmp` | removed, since both are asynchronous and enter two-flop synchronisers |
| Derate | 0.95 early, 1.05 late, on every cell and net |
| Hold repair margin | `HOLD_SLACK_MARGIN` 0.1 ns |

The clock reaches the registers through the clock-gate latch and an `and2_1`, and OpenSTA puts a clock-gating check on that gate. Clock tree synthesis builds one tree ahead of the gate and one behind it. `rst_n` is timed like any other input. On the chip its release is asynchronous to `clk`, so the removal slack holds only for the modelled input delay. A register that leaves reset one edge late does no harm, because `count` stays at its reset value for the first two edges while the `core_ok` synchroniser still reads its own reset value.

## Results

The figures below come from `signoff sim signoff/lowtide.toml flow --corner typical --out build/flow_signoff`. A run by hand (`bash flow/run.sh`) and one through `make -f Makefile -f flow/Makefile.inc flow` printed the same three figures.

| Corner | Setup slack (ns) | Hold slack (ns) |
|---|---|---|
| slow | 4997.703 | 0.330 |
| fast | 4999.332 | 0.194 |

| Figure | Value |
|---|---|
| `violations` | 0 (router 0, KLayout DRC 0, antenna 0) |
| `setup_slack_ns` | 4997.703 |
| `hold_slack_ns` | 0.194 |

The worst setup check is the clock-gating check at the `and2_1`. It has only half a period, because the latch opens on the falling edge. The worst hold path is the second stage of the `cmp` synchroniser at the fast corner. After clock tree synthesis, the removal checks of all 18 registers from `rst_n` missed the 0.1 ns margin at the fast corner by up to 1.67 ns, because the clock arrives late behind the gate and the tree. The flow's repair put two delay cells on `rst_n`. The ORFS final report gives the same worst slacks (4997.70 ns and 0.1936 ns).

The whole script took 82 s of wall time under `signoff sim`, 84 s by hand and 90 s under `make`, with two cores. Routing is the longest stage at about 30 s.

## Traps

- ORFS prints lines such as `Number of violations = 0` while it routes, and a bench's standard output is read for figures in the form `name = number`. The script therefore sends each stage's output to its log and prints only its own progress lines and the three figures.
- The final ORFS step leaves a scratch file (`lt_cal.totCap`) in its working folder while it extracts. `make -C $FLOW_HOME` would put it in the installed flow, so the script runs ORFS from `build/flow/` with `make -f $FLOW_HOME/Makefile`.
- Under `make flow`, the outer make passes its command-line variables (such as `CORNER`) down through `MAKEFLAGS`, and ORFS would take them as its own. The script unsets `MAKEFLAGS`, `MFLAGS`, `MAKEOVERRIDES` and `MAKELEVEL` before it calls ORFS.

## Not run

The flow's LVS, a gate-level simulation of `6_final.v`, and timing with separate RC corners were not run.
