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
