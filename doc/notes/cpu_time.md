# CPU time

The whole of `.ci/run` was run once in a clean clone of commit `c2e7977`, with an empty home folder, on the 8-core machine that runs CI. Nothing else ran on the machine during it, and the load average stayed near 8, which is the CI run's own ngspice processes. `/usr/bin/time` gave 14 min 15 s of wall time and 98 min 10 s of user CPU time (5890 s), with 69 s of system time. That run built the d_cosim library and the three layouts, ran the project's own tests (265 passed, 0 failed), and ran `signoff run` on the four configurations.

| Part | Wall time |
|---|---|
| `signoff run signoff/lowtide.toml`, spec (50 rows over three corners and the mismatch samples) | 13 min 3 s |
| Planted fault `startup_feedback_on_vg` | 12 s |
| The rest: package install, build, own tests, and `signoff/lt_amp.toml`, `lt_core.toml` and `lt_start.toml` (DRC, LVS, extraction, one row each, and the layout fault) | about 1 min in all |

The longest parts of the spec check are the 20 `trim` samples and the 10 `tempco_mismatch` samples (each a calibration transient and eight 500 us power-ups), then the 12 nominal and 10 mismatch power-ups. Every ngspice run uses one thread. About 5 s of each plain ngspice run outside `signoff` is the PDK's `.lib` load, which `signoff` avoids.

A second clean clone, of commit `447bb7f` (documents, a test and a refactor of the `trimstep` command later), took 15 min 0 s of wall time and 102 min 3 s of user CPU time (6123 s), with the spec check at 13 min 36 s, on the same idle machine.

An earlier measurement of the first circuit gave 5 min 53 s and 39 min of CPU, and a clean clone of the same circuit later took 13 min 24 s and 94 min. The figures above are for the present circuit, which has more runs (mismatch rows, the trim step, the restart after a slow fall) and more transistors in the mirror stacks.

The model, the logic testbench around it and the OpenROAD flow of `lt_cal` added three benches and two faults. A clean clone of commit `64021b3` then took 17 min 11 s of wall time and 103 min 12 s of user CPU time (6192 s) under `/usr/bin/time -v .ci/run`, with an empty home folder and nothing else running. The spec check of `signoff/lowtide.toml` took 12 min 52 s (52 rows) and its fault check 3 min 27 s (three faults, each rerunning the benches of the row that catches it). The `model` bench runs about 2.5 min at each corner in parallel with the others, and the `flow` bench about 1.5 min.

After the trim DAC's cascodes moved to `vb`, a clean clone of commit `fa29562` took 18 min 5 s of wall time and 100 min 53 s of user CPU time (6053 s), with short `signoff sim` runs of the noise and resistor-coefficient records running beside it for part of the time.

A clean clone of commit `a0dc05a`, whose line and supply-rejection decks take the held code as a parameter, took 17 min 1 s of wall time and 97 min 37 s of user CPU time (5857 s) on an otherwise idle machine, and gave the same figures to within 1e-9.

## The floor work

Every power-up now ends 300 us after `ready` instead of 2.3 ms after the supply crosses 1.62 V, while a run whose `ready` never rises still runs to the end and fails. At typical the four nominal power-ups and five mismatch samples of `signoff sim signoff/lowtide.toml powerup --corner typical` took 9 min 23 s of CPU instead of 17 min 40 s, with the same figures. The floor rows add `floor` (about 1.5 CPU-min a corner), `sag` (about 3.8 CPU-min a corner), three power-ups to 1.4 V, two more calibrated power-ups a corner in `model`, and one more planted fault.

The whole `.ci/run` was run once in a clean clone of commit `bf960ed`, with an empty home folder, on the 8-core machine. `/usr/bin/time -v` gave 46 min 15 s of wall time and 216 min of user CPU time (12,982 s). The spec check of `signoff/lowtide.toml` took 2,051 s and its fault check 691 s. The machine was not quiet: a helper's own ngspice runs (one or two at a time) and short `signoff sim` runs of the lead shared the cores for the whole run, and the load average stayed near 10. That run failed its spec check on two rows that the next commit mended, so `make signoff` stopped before the three drawn blocks' configurations, which add about 2 minutes. The wall time is over the 30-minute aim. It was not measured again on a quiet machine, and the CI run that lands this work records its own time.

## Under 30 minutes

The whole `.ci/run` of commit `28fc753` took 57 min 5 s of wall time and 309 CPU-min on a quiet 8-core machine. The spec check took 2,220 s and the fault check 1,038 s, nearly all of it the DAC fault, which reran the whole `model` bench at three corners because `model_trim_reach` was one of its figures.

### Where a time step goes

The figures below come from a 600 us window of the typical power-up, with the logic in d_cosim, on the extracted core, each run alone with `ngspice -b` and `rusage` (decks in a scratch folder, not kept). Only the clock network changed between them.

| Run | Accepted steps | Rejected steps |
|---|---|---|
| As CI ran it | 3,342 | 537 |
| No clock source (the logic never runs) | 516 | 90 |
| Clock on its node, but the logic's clock input tied low | 2,813 | 312 |
| Clock without the 5 fF pin capacitor | 2,678 | 318 |
| 100 ns clock edges, with the capacitor (not adopted) | 2,833 | 409 |
| Breakpoints closer than 30 ns dropped (`minbreak`, not adopted) | 3,047 | 935 |
| A behavioural clock with no breakpoints (not adopted) | 3,385 | 1,444 |
| Only the measured nodes saved, no rail file | 3,342 | 537 |

The first deck took 25 to 38 s of user CPU alone in repeated runs on this machine, and the others varied as much, so the steps are the figure to compare.

Each clock edge is two breakpoints of the pulse source. After each one ngspice cuts the step to a tenth of the last one and lets it grow by at most a factor of 2 a step, so an idle 10 us period took 44 steps, against about 8 with no clock. The 5 fF pin capacitor, a 50 ps lag on a 20 ns edge, set the step inside every edge, which then ended with a 0.07 ns step. Without it the edge takes four steps and the growth starts from 1.6 ns, and an idle period takes 32 steps. Rejected steps come mostly from the decisions, where `cal` switches the amplifier. The saved nodes change no step, and most of a run's time is the device evaluation (18.7 s of the 27.1 s of one run of the first deck). The clock keeps its 10 kOhm source and its 20 ns edges.

### The cuts

Each cut was checked at the three corners with `signoff sim signoff/lowtide.toml BENCH --corner C`. The powerup figures of the cut to 160 us were also taken from the full runs by cutting their data 160 us after `ready` and measuring again.

| Cut | Steps of one run at typical, before and after | Largest change of a figure at the three corners |
|---|---|---|
| Power-ups end 160 us after `ready` instead of 300 us | 6,631 to 6,015 | `vref` 4e-9 V, supply current 1e-5 nA, residual 3e-7 mV, `vref` at `ready` 3e-7 %; code and `ready` time unchanged |
| No pin capacitor on the clock node | 6,015 to 4,699 (20 us ramp), 9,591 to 7,263 (1 ms ramp) | every powerup figure the same to its printed digits |
| Calibrations of `tempco` and `floor` end 10 us after `ready`, since the code is held from then on | 6,631 to 4,232 | codes unchanged, `tempco` and `floor` figures the same |
| Re-power ends 160 us after the second `ready` instead of 2.3 ms after the crossing | 17,930 to 9,960 | `vref` at `ready` 1.2e-6 to 1.1e-6 %, every other figure the same |
| Sag starts at 1.15 ms instead of 1.4 ms and ends 100 us after the supply is back | 21,542 to 14,388 | `vref` shift 11.149, 6.658 and 20.545 mV unchanged within 0.001 mV |
| Held points after the first of a chain start from a seeded operating point (`benches.md`) | 544 to about 165 a point | `tempco` +0.011 ppm/C, `trimstep` drift +0.004 %, `model` agreement −6.5 uV, trim reach +1.2 uV (margins 46 ppm/C, 0.69 %, 2.1 mV and 0.26 mV) |
| The trim reach on a bench of its own, `reach`, which holds the six codes of the model's bit weights | the DAC fault reruns six held points a corner instead of the whole `model` bench | trim reach 5.3075, 5.2637 and 5.3033 mV, equal to the model bench's within 1.2 uV |

`tempco_mismatch` with the seeded points gave 11.393 to 51.168 ppm/C over its ten samples, as before (11.4 and 51.2 ppm/C in the CI run of `bf960ed`).

### The whole run

The whole `.ci/run` was run once in a clean clone of commit `105bcba`, with an empty home folder and a copy of the shared folder beside it, on the 8-core machine with nothing else running. `/usr/bin/time -v` gave 11 min 25 s of wall time, 76 min 18 s of user CPU time (4,578 s) and 95 s of system time, 681 % of one core on average. The one-minute load average, sampled every 30 s, stood at 7.9 to 8.3 for most of the spec check and fell to about 4 while its last runs ended. It exited 0: own tests 595 passed and 0 failed, SIGNOFF OPEN on `lowtide` (61 of 63 spec items, the two failures `floor_held_shift` and `floor_sag_shift` on the pending list, faults 4 of 4), and SIGNOFF PASS on `lt_amp`, `lt_core` and `lt_start`.

| Part | Wall time |
|---|---|
| `signoff run signoff/lowtide.toml`, spec (63 items over three corners and the mismatch samples) | 590 s |
| Its fault check, four planted faults | 35 s |
| Package install, build, own tests, and `signoff/lt_amp.toml`, `lt_core.toml` and `lt_start.toml` | about 60 s |

The time of each bench in the spec check is the sum over its runs of the time from the run's command file to its log, from the run folders. Every run is one ngspice or one command on one core, and eight ran at a time.

| Bench | Runs | Run time, summed | Longest run | Started, ended (s into the spec check) |
|---|---|---|---|---|
| `powerup` | 25 | 19.1 min | 64 s | 0, 489 |
| `trim` | 20 | 12.4 min | 41 s | 79, 193 |
| `tempco` | 13 | 11.5 min | 68 s | 160, 365 |
| `model` | 3 | 7.2 min | 148 s | 194, 342 |
| `sag` | 3 | 5.9 min | 127 s | 456, 587 |
| `repower` | 3 | 4.5 min | 97 s | 397, 496 |
| `floor` | 3 | 3.1 min | 63 s | 400, 465 |
| `startup` | 32 | 2.9 min | 7 s | 55, 402 |
| `flow` | 1 | 1.2 min | 74 s | 197, 270 |
| `reach` | 3 | 1.2 min | 29 s | 507, 540 |
| `trimstep` | 3 | 1.1 min | 23 s | 465, 511 |
| `discharge`, `loop`, `line`, `latch`, `psrr`, `logic` | 16 | 1.6 min | 17 s | |
| All | 126 | 72 min | | 0, 587 |

The three sags start last, because their rows come late in `signoff/lowtide.toml`, and set the last two minutes. The run was not repeated on two cores. By its 76 CPU-min it would take about 40 minutes there, inside the 120-minute limit.
