# Long PMOS stacks and the start-up transient

## What was seen

Power-up transients with mismatch sometimes ended with the core dead or with nodes far outside the rails (for example `vg` at 2.41 V on a 1.62 V supply). In every 20 us power-up, also without mismatch, the inner nodes of the mirror stacks in `lt_core` fell far below ground while the kick held `vg` low. At typical and 0 C the three inner nodes of a stack of four `pfet_01v8` 2/20 devices reached −1.9 V, −3.7 V and −3.9 V between 11 and 14 us. The same happened to `cs` in `lt_amp` (−3.6 V), to the supply limiter of `lt_trim` (−2.5 V) and to the detector stack in `lt_ctrl` (−2.4 V). No path in the circuit can take a node 4 V below ground, so these runs were not physical, and whether the core then started was a matter of chance.

## Cause

The kit's `pfet_01v8` model misbehaves in series stacks of devices longer than 8 um. A stack of four 2/20 devices from a ramped supply into one pnp, with the gates held at ground, reproduces it on its own (tt, 0 C). Its inner nodes reached −1.8 V, −3.7 V and −4.0 V. The solver is not the cause. Gear integration, `reltol=1e-4` and a 0.05 us step limit all gave the same result within 0.3 V. The length is the cause.

| Stack, tt 0 C | Lowest inner node |
|---|---|
| four 2/20 | −4.0 V |
| two 2/20 | −1.7 V |
| four 4/20 | −6.4 V |
| four 2/15 | −1.8 V |
| four 2/12 | −0.8 V |
| four 2/10 | −0.2 V |
| four 2/8, four 2/4 | 0.0 V |
| ten 2/8 | 0.0 V (−0.19 V at fs and 70 C) |

## Fix

No `pfet_01v8` in the IP is longer than 8 um. Each stack keeps its W/L and most of its gate area with more devices in series:

| Block | Before | After |
|---|---|---|
| `lt_core` mirror | two stacks of four 2/20 a leg | two stacks of ten 2/8 a leg |
| `lt_amp` load | two 2/20 a side | five 2/8 a side |
| `lt_amp` second stage and limit | four 2/20 each | four stacks of two 2/8 each |
| `lt_trim` supply limiter | two 0.5/20 | five 0.5/8 |
| `lt_ctrl` detector copy | two 0.5/20 | five 0.5/8 |

Every power-up and start-up run now writes `vg`, `itp`, `aout`, `nbias`, `cs`, `vref` and every inner node of the mirror stacks, and the rows `powerup_rails`, `startup_rails`, `repower_rails`, `tempco_rails` and `trimstep_rails` fail a run in which one of them leaves the rails by more than 0.3 V. The power-up and start-up runs are watched from time zero, and the re-power run after its second ramp, because a falling supply leaves charged nodes above it for a while.
