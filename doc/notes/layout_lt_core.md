# Layout of the PTAT core (lt_core)

`layout/lt_core.tcl` draws `lt_core` in Magic from the kit's generated devices and wires them with a few small procedures. `make build/layout/lt_core.gds` runs it in batch and writes the GDS into `build/layout/`. The cell is 156.6 × 111.9 µm (17,513 µm²). It holds three matched groups: the resistor array on the left, the mirror at the top right and the pnp array below the mirror.

## Floorplan

| Group | Generator | Place (µm, lower left to upper right) |
|---|---|---|
| R1 and R2 | `sky130_fd_pr__res_xhigh_po_0p69`, l = 100, nx = 46, one guard ring | (−0.2, 4.1) to (54.7, 115.6) with its routing channels |
| R2 trim strip | `sky130_fd_pr__res_xhigh_po_0p69`, l = 50, own guard ring | centred at (57.05, 83.6) |
| P1, P2, P3 | `sky130_fd_pr__pfet_01v8` w = 2, l = 20, no guard ring, 32 devices | (68.2, 85.4) to (156.3, 115.2) including the n-well |
| Q1, Q8 | `sky130_fd_pr__pnp_05v5_W0p68L0p68`, 40 units at 3.72 µm pitch | (61.3, 63.0) to (91.3, 81.9) |

## Matching

Every resistor strip is the same 0.69 × 100 µm unit, 1.17 µm apart. Strip 0 and strip 45 are dummies with both ends tied to the guard ring. R1 takes live positions 5, 16, 27 and 38 of 44, which puts its centroid on that of R2. R2 is the other 40 strips in order, followed by the 50 µm trim strip beside the array. R2's links alternate between the bottom and the top channel, and every link that jumps over an R1 strip lies in the bottom channel.

The mirror has eight rows of four devices in series, 21 µm apart. From the bottom the rows are a dummy, P1B, P2B, P3B, P3A, P2A, P1A and a dummy, so the three legs share a centroid. Each row has its output on the left and `vdd` on the right, so every leg sees the same orientation. The dummy rows have gate, source, drain and body on `vdd`. One n-well covers all 32 devices. It is tied to `vdd` by a drawn n-tap ring, and the supply bar on the right sits on that ring.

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
| `p1a1` to `p3b3` (inner) | metal1 | series links of each live mirror row |

## Checks and results

The figures below come from the runs named with them. All were run at the typical corner unless a table says otherwise, with ngspice on one thread a run.

`signoff run signoff/lt_core.toml` passes DRC (KLayout deck and Magic's full rules), LVS (87 devices and 7 ports), extraction (551.9 fF of wiring) and the planted fault. Its one row is the settled Vref of `bench/startup.sp` with a 20 µs ramp, on the extracted core and the schematics of the other blocks:

| Corner | Settled Vref (V) | Drop across R1 over VT ln 8 | Start-up (µs) |
|---|---|---|---|
| typical | 1.2227 | 1.038 | 56.6 |
| slow_cold | 1.2243 | 1.040 | 61.8 |
| fast_hot | 1.2175 | 1.035 | 41.9 |

The planted fault `tests/faults/lt_core_q1_unit_on_q8.patch` runs the join of Q8's left pair one pitch too far, onto Q1's first unit. LVS catches it.

A trial copy of `signoff/lowtide.toml` with a `layout` key on `lt_core` ran the whole circuit on the extracted core:

| Run | Figure | Result |
|---|---|---|
| `signoff sim ... startup --corner typical` | core start-up, both ramps and both start-up charges | 0 to 57.1 µs |
| | settled Vref | 1.2227 V |
| | drop across R1 over VT ln 8 | 1.038 |
| | start-up, 10 mismatch samples | 53.9 to 60.2 µs |
| `signoff sim ... tempco --corner typical` | temperature coefficient, 0 to 70 C, resistor TC restored | 14.85 ppm/C at code 16 |
| | Vref at 27 C after calibration | 1.2228 V |
| | temperature coefficient, 10 mismatch samples | 11.98 to 33.35 ppm/C |

The settled values equal the schematic figures in `README.md` to the digits printed. They are set at DC, where the 0.55 pF of extracted wiring (in place of 50 fF of estimated loads) has no effect.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| The start-up bench stopped with `no such vector xlt.xcore.p1a1` on the first extraction | The benches save the inner nodes of the mirror stacks, and an unlabelled layout net extracts under a generated name | Label every series link of the live rows with its schematic name |
| A pnp gencell with nx and ny placed a single unit | The kit's pnp generator places its fixed cell once | Place the 40 units one by one |

## Not run

The slow_cold and fast_hot corners of the whole circuit's `startup` and `tempco` on the extracted core were not run, and neither were `powerup`, `trim`, `repower`, `latch`, `loop`, `line` and `psrr`. Resistance extraction was not tried, because the configuration extracts capacitance only.
