# Recovery from the latched state

A run that starts with the mirror gates held at 0.05 V puts the core at several microamperes, and the `latch` bench then lets `vg` go with the supply already up. The core must return to its working point. With a second stage of four 2/40 stacks fed straight from the supply, it did at slow_cold and typical. At fast_hot it settled instead with `vg` near 1.45 V and the core at a few picoamperes (`latch` bench, drop ratio 0.0003, Vref 0.35 V). The same design also had a latched DC solution at slow_cold, where the `loop` and `psrr` operating points settled (drop ratio 6.08, Vref 1.596 V) and their guard rows failed in the first CI run.

## Cause

While `vg` is low, `itp` is pinned near 0.2 V and the second stage sources microamperes. When `vg` is released, the second stage drives it past the working point within 2 us. The core current then drops, and with it the bias leg, `nbias`, the tail and the sink. The first stage now asks for `vg` to come down, but the only pull-down is the sink, whose current is a copy of the collapsing core current. The recovery becomes an exponential escape from picoamperes that does not finish within the run. The start-up circuit cannot help, because it fires only while the supply rises.

The same mechanism stopped the core on the 1 ms ramp at typical when the second stage was made lighter (see `amplifier.md`), so it is also the margin of the normal start-up.

## Attempts

### 1. A sink floor from the supply

A leg of 103 MOhm of `res_xhigh_po` (four 0.35 x 3500 um strips) from the supply into a 2/8 NMOS diode, mirrored 1:1 onto `aout`, keeps about 13 nA of sink that does not come from the core. It was tried on a copy of the design, not kept.

| Run (`signoff sim`, schematic) | Result |
|---|---|
| `latch` at fast_hot | recovers, drop ratio 1.040, start 127 us |
| `latch` at typical and slow_cold | recovers, 55 us and 59 us |
| `powerup` at typical | met, Vref 1.2216 V, supply current 336 nA against 311 nA |
| `loop` at typical | 71 deg |
| `startup` with the planted fault `startup_feedback_on_vg` | every row met, start 141 to 324 us |

The floor fixes the miss, but it is a second start-up path with 26 nA of quiescent current. It starts the core within the 500 us row on its own, so the zero-quiescent start-up circuit is no longer what meets the start-up rows, and the planted start-up fault is no longer caught. It was not adopted.

### 2. A pull-up limit on the second stage (adopted)

The second stage is fed from the supply through four 2/20 PMOS devices on `vg`, which could pass about four times its 80 nA when saturated. At the working point they sit in triode with about 23 mV across them. When `vg` rises past the working point, the limit falls with the core current, so the second stage can no longer drive `vg` far enough to collapse the core. The second stage itself became four single 2/20 devices, eight times the load's W/L, so that with `itp` pinned at the tail it sources more than the sink at its capped current and the latched DC solution at slow_cold disappears.

| Run (`signoff sim`, schematic) | Result |
|---|---|
| `latch` at slow_cold, typical, fast_hot | recovers, drop ratio 1.040, 1.038, 1.035, start 39, 6 and 43 us |
| `loop` at slow_cold, typical, fast_hot | working point found, 79, 75 and 71 deg |
| `startup` at every corner, both ramps, both charges | met, at most 62 us |
| `startup` with the planted fault `startup_feedback_on_vg`, typical | core stays dead, drop ratio 9e-5, guard fails |
| `powerup` at typical | Vref 1.2227 V, supply current 311 nA |
| `trim` at typical | calibrated spread 0.44 % sigma over mean (0.47 % after the change to `cal` below) |
