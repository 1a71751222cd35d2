# Layout of the PTAT core (lt_core)

`layout/lt_core.tcl` draws `lt_core` in Magic from the kit's generated devices and wires them with a few small procedures. `make build/layout/lt_core.gds` runs it in batch and writes the GDS into `build/layout/`. The cell is 162.6 × 111.9 µm (18,184 µm²). It holds three matched groups: the resistor array on the left, the mirror at the top right and the pnp array below the mirror.

## Floorplan

| Group | Generator | Place (µm, lower left to upper right) |
|---|---|---|
| R1 and R2 | `sky130_fd_pr__res_xhigh_po_0p69`, l = 100, nx = 46, one guard ring | (−0.2, 4.1) to (54.7, 115.6) with its routing channels |
| R2 trim strip | `sky130_fd_pr__res_xhigh_po_0p69`, l = 50, own guard ring | centred at (57.05, 83.6) |
| P1, P2, P3 | `sky130_fd_pr__pfet_01v8` w = 2, l = 8, no guard ring, 80 devices | (68.2, 85.4) to (162.3, 115.2) including the n-well |
| Q1, Q8 | `sky130_fd_pr__pnp_05v5_W0p68L0p68`, 40 units at 3.72 µm pitch | (61.3, 63.0) to (91.3, 81.9) |

## Matching

Every resistor strip is the same 0.69 × 100 µm unit, 1.17 µm apart. Strip 0 and strip 45 are dummies with both ends tied to the guard ring. R1 takes live positions 5, 16, 27 and 38 of 44, which puts its centroid on that of R2. R2 is the other 40 strips in order, followed by the 50 µm trim strip beside the array. R2's links alternate between the bottom and the top channel, and every link that jumps over an R1 strip lies in the bottom channel.

The mirror has eight rows of ten 2/8 devices in series, 9 µm apart. From the bottom the rows are a dummy, P1B, P2B, P3B, P3A, P2A, P1A and a dummy, so the three legs share a centroid. Each row has its output on the left and `vdd` on the right, so every leg sees the same orientation. The dummy rows have gate, source, drain and body on `vdd`. No device is longer than 8 µm, because the kit's `pfet_01v8` bin above L = 8 µm pulls the inner nodes of a long stack far below ground during a 20 µs power-up. If you change the mirror, keep `device_length` at 8 or below and change `device_count` instead. One n-well covers all 80 devices. It is tied to `vdd` by a drawn n-tap ring, and the supply bar on the right sits on that ring.

The pnp array is eight units by five. The outer ring of 22 units is dummies, with emitter, base and collector on `vss`. Q1 is the two middle units of the centre row, and Q8 is the other 16 inner units, so both centroids fall on the centre of the array. Every unit's base ring is joined to its collector ring on li.

## Ports and labelled nets

Every port is labelled on metal in the top cell. The inner nodes of the mirror stacks and `qe` are labelled too, because the benches probe them and a planted layout fault keeps only labelled names.

| Net | Layer | Where |
|---|---|---|
| `vdd` | metal1 | supply bar on the right of the mirror |
| `vss` | metal1 | collector ring of the pnp array, left edge |
| `vg` | metal2 | above the mirror, from the joined gate strips |
| `va` | metal2 | line at x = 64, then metal3 to the middle of Q1 |
| `vb` | metal2 | line at x = 66, to the top of R1 |
| `vref` | metal2 | line at x = 65, to the top of the first R2 strip |
| `vbe` | metal2 | below the trim strip |
| `qe` (inner) | metal2 | line at x = 67, from the top of R1 down to Q8 |
| `p1a1` to `p3b9` (inner, 54 nets) | metal1 | series links of each live mirror row, numbered from the `vdd` end |

## Checks and results

The figures below come from the runs named with them. All were run at the typical corner unless a table says otherwise, with ngspice on one thread a run.

`signoff run -j 2 signoff/lt_core.toml` passes DRC (KLayout deck and Magic's full rules), LVS (123 devices and 7 ports), extraction (603.5 fF of wiring) and the planted fault. Its one row is the settled Vref of `bench/startup.sp` with a 20 µs ramp, on the extracted core and the schematics of the other blocks:

| Corner | Settled Vref (V) | Drop across R1 over VT ln 8 | Start-up (µs) |
|---|---|---|---|
| typical | 1.2212 | 1.035 | 63.6 |
| slow_cold | 1.2228 | 1.037 | 75.6 |
| fast_hot | 1.2158 | 1.032 | 47.3 |

The planted fault `tests/faults/lt_core_q1_unit_on_q8.patch` runs the join of Q8's left pair one pitch too far, onto Q1's first unit. LVS catches it. The patch carries line numbers, so regenerate it whenever an edit above the pnp section moves lines.

A trial copy of `signoff/lowtide.toml` with a `layout` key on `lt_core` ran the whole circuit on the extracted core. A second copy without the key gives the schematic figures beside it:

| Figure of `signoff sim ... startup --corner typical` | Extracted core | Schematic |
|---|---|---|
| core start-up, both ramps and both start-up charges | 0 to 63.8 µs | 0 to 62.9 µs |
| settled Vref | 1.2212 V | 1.2212 V |
| drop across R1 over VT ln 8 | 1.035 | 1.035 |
| rail excursion of the watched nodes, same four runs | 0.0001 to 0.085 V | 0.0004 to 0.085 V |
| start-up, 10 mismatch samples | 61.1 to 66.3 µs | 58.8 to 67.0 µs |
| rail excursion, 10 mismatch samples | 0.072 to 0.073 V | 0.072 to 0.091 V |

The settled values agree to the digits printed, because they are set at DC, where the 0.6 pF of extracted wiring has no effect. The wiring adds under 1 µs to the start-up.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The start-up bench stopped with `no such vector xlt.xcore.p1a1` on the first extraction | The benches save the inner nodes of the mirror stacks, and an unlabelled layout net extracts under a generated name | Label every series link of the live rows with its schematic name |
| A pnp gencell with nx and ny placed a single unit | The kit's pnp generator places its fixed cell once | Place the 40 units one by one |

## Runs on the extraction

Every bench of `signoff/lowtide.toml` now simulates the extracted core, because the block carries its `layout` key there. `powerup`, `trim`, `repower`, `startup`, `discharge`, `latch`, `loop`, `line`, `psrr`, `tempco`, `trimstep`, `model`, `floor` and `sag` all run on it in every `signoff run`, at each of their corners. Resistance extraction was not tried, because the configuration extracts capacitance only.
