# Bench notes

## DC continuation and the latched state

The first `line` bench swept the supply with `.dc`. With the trim DAC in place, the sweep lost the working point below 1.68 V at typical and fell into the latched state (drop ratio 3.1, Vref 1.63 V), and from 1.62 V upward it jumped between false solutions. A transient that lowers the supply slowly from 1.98 V to 1.62 V keeps the working point all the way down (Vref 1.22398 V at 1.62 V). `line` is now a falling ramp of 0.1 V/ms. It falls so that C1 gives no kick.

The first `tempco` command ran one operating point a temperature. At 0 C and code 10000 the solver landed in the latched state (drop ratio 3.96, Vref 1.795 V) even with `itn`, `itp` and `aout` seeded. Each temperature is now a 500 us power-up on a 20 us ramp with the code held, and Vref is the mean over the last 50 us.

Each temperature point stays a cold start where nothing settled is at hand, which is the first point of every chain: the first temperature of `tempco`, the first code of `reach` and `trimstep`, the first point of `model`, and both points of `floor`. Every later point of a chain starts at full supply from an operating point seeded with nine nodes (`vg`, `va`, `vb`, `vref`, `nbias`, `itn`, `itp`, `aout` and the second stage's source `cs`) of the point before it, 10 C or one code away, and its window is 100 to 150 us instead of 450 to 500 us. A seeded point whose guards fail, or whose run fails, is run again as a cold start, and the command says so in its log. Seeded with their own settled nodes, six points (slow_cold and fast_hot at 0 and 70 C with code 10000, typical at 27 C with codes 01111 and 11000) agreed with their cold starts within 25 nV in `vb − va` and 1 uV in `vref`, and a cold start is itself settled only to about 10 nV at 500 us. Seeded from their neighbours, the commands moved their figures by far less than a tenth of their margins (`cpu_time.md`).

In both cases the guard figures caught the false state. Seeding `line` at the zero-current state (`vg` at the supply, every other seeded node at 0 V) had earlier reached the working point at all three corners, so the false state that a DC deck finds in this circuit is the latched one, not the zero one.

## Start-up current

The start-up block's leakage returns through `vss_start`, not `vdd_start`, because its kick device sinks from `vg`. `powerup` reads `istart_na` from the `vss_start` source.

## Start-up time and a dead core

A core that stays dead also settles, at a few picoamperes, so a start-up time measured against its own settled value passes. `measure.py startup` prints no start-up time when the settled drop across R1 is outside 0.7 to 1.4 times VT ln 8, and the guard rows fail. The planted fault `startup_feedback_on_vg` shows it at every corner (drop ratio near 1e-4).

## Held code in the line and supply-rejection decks

`line` and `psrr` take the held trim code as the parameter `code`, and each logic output is a B source of `v(vdd)` times its bit, through 5 kOhm. The first version wrote the bit as `v=v(vdd)*{floor(code/8)-2*floor(code/16)}`, and ngspice put the brace's terms into the expression without parentheses, so bit 3 at code 10000 read 1.8 × 2 − 2 × 1 = 1.6 V and the deck ran at code 11111 (32.1 dB at slow_cold). Each brace is now wrapped in parentheses, and at code 10000 both decks give exactly their earlier figures (40.49 dB and 1.20 mV at slow_cold).

## The clock node

The clock reaches `lt_cal` through 10 kOhm from a source with 20 ns edges. A 5 fF pin capacitor on that node lagged each edge by 50 ps, yet its charge made ngspice cut the step inside every edge, and an idle clock period took 44 steps instead of 32. The node has no capacitor now. The same power-up gave the same figures to the printed digit at the three corners without it (`cpu_time.md`).

