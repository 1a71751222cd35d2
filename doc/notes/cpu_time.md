# CPU time

The figures below are user CPU seconds of one `signoff sim signoff/lowtide.toml BENCH --corner typical` on the schematic, measured with `/usr/bin/time` on the 8-core machine that runs CI. Every ngspice run uses one thread. About 5 s of each plain ngspice run outside `signoff` is the PDK's `.lib` load, which `signoff` avoids.

| Bench | Runs at typical | CPU (s) | CPU a run (s) |
|---|---|---|---|
| `powerup` | 4 (two ramps, two start-up charges) | 216 | 54 |
| `trim` | 20 mismatch samples | 854 to 1011 | 43 to 51 |
| `repower` | 1 | 65 | 65 |
| `tempco` | 1 (one calibration transient and eight 500 us power-ups) | 68 | 68 |
| `startup` | 4 | 16 | 4 |
| `latch` | 1 | 4.2 | 4.2 |
| `line` | 1 | 5.0 | 5.0 |
| `loop` | 1 | 2.2 | 2.2 |
| `psrr` | 1 | 2.7 | 2.7 |
| `logic` | 1 (Icarus) | 1.5 | 1.5 |

The `trim` bench runs at typical only. The other benches run at all three corners, so a whole `signoff run` simulates about 12 power-ups, 20 trim samples, 3 re-powers and 3 tempco commands, plus the planted fault, which runs `startup` again at every corner. The whole of `.ci/run` in a clean clone, with the package install, the build, the tests and `signoff run`, took 5 min 53 s of wall time and 39 min 25 s of user CPU time.
