# Start-up circuit (lt_start)

`lt_start` kicks the PTAT core out of its zero-current state while the supply ramps, and draws only leakage once the core runs. It follows the zero-consumption start-up in section 4 of *A nanoampere voltage reference with weak-inversion transistors and a zero-consumption start-up circuit* (in Chinese). A capacitor's charging current turns on a device that pulls the mirror gates low, a device driven from the running core turns that device off again, and a discharge device empties the capacitor while the supply is low.

## How it works

C1 sits between `vdd` and the kick node. While the supply ramps, its charging current C1·dV/dt flows into the diode MN, and MK mirrors it eight times from `vg` to ground. The mirror gates are pulled low, so the core conducts and the bias leg in `lt_amp` raises `nbias`. MF then takes the charging current away from MN and holds the kick node at 0 V, so MK turns off.

After the ramp, C1 holds the full supply and no current flows in the block. MN and MF have no voltage across them, and MK sits at Vgs = 0. What remains is the off-state leakage of MK from `vg`, which returns through `vss`.

The kick is a current, not a held voltage. It grows with the ramp rate in step with the current that couples `vg` up to the supply, so it works from microsecond ramps to ramps of several milliseconds. It ends when the ramp ends, and this lets the amplifier take over without being driven far into saturation.

When the supply falls, C1 drives the kick node below ground. MF, whose gate still holds `nbias` on the amplifier's bias capacitance, conducts in reverse and keeps the node within 75 mV of ground, so MF is the device that empties C1 in every re-power. `nbias` decays only after the core has stopped (to 0.03 V after 5 ms at 0 V at fast_hot, and only to 0.25 V at the end of a 3 ms fall and 500 µs at 0 V at slow_cold), by which time the fall is over. C1 therefore follows the supply down, and any later ramp starts the kick again once the node is back above ground.

MD is the discharge device of the technique. Its gate is on ground, so it conducts only when the kick node is below about −0.4 V. It empties C1 if the supply falls after `nbias` has decayed, which MF cannot do, and it does so before the n+ junctions on the node turn on. Because C1's second plate is on `vdd`, a fall can drive the node only as far below ground as the supply falls from where it stood while `nbias` was low, and the core runs, and rebuilds `nbias`, from about 0.8 V. No re-power run took the node below −0.31 V, so MD has carried no current in any run, and removing it moved no figure by more than 0.1 µs (see the re-power results). It draws no current and is kept because it covers the one case that MF does not.

Note that the start-up fires only while the supply rises. If the core stops while the supply is steady, nothing in this block restarts it.

## Ports

| Port | Connects to | Notes |
|---|---|---|
| `vdd` | supply (`vdd_start` at the top level) | C1 bottom plate only, no DC current |
| `vss` | ground (`vss_start` at the top level) | carries the kick current and MK leakage |
| `vg` | mirror gates of `lt_core` | about 5 pF of gate |
| `nbias` | bias node of `lt_amp` | 0.45 to 0.54 V when the core runs |

## Devices

| Device | Size | Reason |
|---|---|---|
| C1 | `cap_mim_m3_1` 24 × 24 µm, 1.17 pF | Top plate on the kick node, so that the bottom plate's substrate capacitance sits on `vdd` |
| MN | `nfet_01v8` 1/1 | Diode that sets the kick node from C1's current |
| MK | `nfet_01v8` 8/1 | 1:8 mirror, so the kick is 9.3 pF·dV/dt |
| MF | `nfet_01v8` 8/1 | Sinks all of C1's current (up to 116 nA on a 20 µs ramp to 1.98 V) at the working `nbias`, and empties C1 when the supply falls |
| MD | `nfet_01v8` 1/1, gate on `vss` | Empties C1 on a fall after `nbias` has decayed, before the kick node's n+ junctions conduct |

The kick strength is set by 8·C1. On the 1 ms ramp at ss, 1·2.1 pF still started the core 30 µs late and 2·0.53 pF did not start it, so 9.3 pF has a margin of about four. A larger kick makes the loop overshoot more after a fast ramp (see the design history). L = 1 µm keeps MK's leakage at a few picoamperes while leaving its mirror ratio close to the width ratio.

## Results

All figures come from scratch transient runs on the schematic. The testbench joins `lt_core`, `lt_vout`, `lt_amp`, `lt_ctrl` and `lt_start` as `ip/lowtide.spice` does, without `lt_trim`. It sets `cal` = 0 and trim code 10000 from sources, loads `vref` with 1 pF of `cap_mim_m3_1`, feeds the supply from a PWL through 10 Ω and feeds `lt_start` through its own 0 V sources. Runs use `method=gear`, `abstol=1e-14` and a maximum step of 2 µs (1 µs and 0.5 µs give the same start times within 1 µs). The core current is the sum of the two P1 columns. t_start is the last entry of the core current into ±10 % of its settled value, counted from t_ref = tramp × min(1, 1.62/vdd) and clipped at zero. The settled values are the means over the last 50 µs of a run that ends 500 µs after t_ref. C1 "at 0.5 vdd" means `.ic` of 0 V on `vdd_start` and −0.5·vdd on the kick node.

### Power-up

| Corner | Ramp | C1 at t = 0 | t_start (µs) | `vref` settled (V) | `vref` within 0.5 % (µs) | Start-up current (pA) | CPU total / transient (s) |
|---|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 20 µs | 0 V | 30.6 | 1.2249 | 48.3 | 1.2 | 8.3 / 1.7 |
| tt 27 C 1.8 V | 20 µs | 0.5 vdd | 31.7 | 1.2249 | 53.4 | 1.2 | 6.8 / 1.2 |
| tt 27 C 1.8 V | 1 ms | 0 V | 0 | 1.2249 | 0 | 1.2 | 7.6 / 2.1 |
| tt 27 C 1.8 V | 1 ms | 0.5 vdd | 0 | 1.2249 | 0 | 1.2 | 8.7 / 1.9 |
| ss 0 C 1.62 V | 20 µs | 0 V | 33.7 | 1.2258 | 51.9 | 0.5 | 7.4 / 1.5 |
| ss 0 C 1.62 V | 20 µs | 0.5 vdd | 33.9 | 1.2258 | 53.5 | 0.5 | 6.9 / 1.6 |
| ss 0 C 1.62 V | 1 ms | 0 V | 0 | 1.2258 | 0 | 0.5 | 7.3 / 2.5 |
| ss 0 C 1.62 V | 1 ms | 0.5 vdd | 0 | 1.2258 | 0 | 0.5 | 8.0 / 2.4 |
| ff 70 C 1.98 V | 20 µs | 0 V | 29.2 | 1.2204 | 69.3 | 12.6 | 6.7 / 1.0 |
| ff 70 C 1.98 V | 20 µs | 0.5 vdd | 30.2 | 1.2204 | 75.4 | 12.6 | 7.3 / 1.1 |
| ff 70 C 1.98 V | 1 ms | 0 V | 0 | 1.2204 | 0 | 12.6 | 10.0 / 2.3 |
| ff 70 C 1.98 V | 1 ms | 0.5 vdd | 0 | 1.2204 | 0 | 12.6 | 9.3 / 2.5 |

On the 1 ms ramp the core is settled before the supply reaches 1.62 V, at 1.34 V (tt), 1.39 V (ss) and 1.26 V (ff). The start-up current is the current out of `vss_start`. The current into `vdd_start` is below 0.01 pA at every corner. If you measure the block's leakage in a testbench, read `vss_start`, because `vdd_start` does not see it. About 5 s of each run's CPU time is the kit's `.lib` load. Without `lt_start`, the core stays off on the 20 µs ramp at ff and on the 1 ms ramp at ss.

Ramps of 2 µs to 5 ms were also run at all three corners, and the core started in every one within 52 µs of t_ref. At ramps of 10 µs and shorter, the loop overshoots once the kick ends at tt and ff, and the core current dips to between 0.6 and 3.5 nA for some tens of microseconds before it settles.

### Effect on `vref`

Each corner was run twice for 500 µs from `.ic` `vg` at its working point with the supply already up, with and without `lt_start`.

| Corner | `vref` with (V) | `vref` without (V) | Difference (µV) |
|---|---|---|---|
| tt 27 C 1.8 V | 1.224877 | 1.224877 | 0.08 |
| ss 0 C 1.62 V | 1.225801 | 1.225801 | 0.04 |
| ff 70 C 1.98 V | 1.220417 | 1.220416 | 0.81 |

### Re-power

After the core settles, the supply falls in 20 µs to a low level, stays there, and rises again in 20 µs. t_start is counted from the rising supply's pass through 1.62 V.

| Corner | Low level | Low time | Lowest core current while low (nA) | t_start (µs) |
|---|---|---|---|---|
| tt 27 C 1.8 V | 0.6 V | 50 µs | 0.14 | 0 |
| tt 27 C 1.8 V | 0 V | 50 µs | 0 | 30.3 |
| ss 0 C 1.62 V | 0.6 V | 50 µs | 0.16 | 6.8 |
| ss 0 C 1.62 V | 0 V | 50 µs | 0 | 34.4 |
| ff 70 C 1.98 V | 0.6 V | 50 µs | 0.01 | 27.8 |
| ff 70 C 1.98 V | 0 V | 50 µs | 0 | 38.6 |

At ss and ff, the restart was also run at low levels of 0.3 to 1.4 V for 50 µs, and at 0 V and 0.6 V for low times of 0, 2, 5, 10 and 20 µs. Every one restarted within 57 µs, so no failing level or time was found. At 1.3 V and above, the core current stays within 12 % of its working value while the supply is low. Low levels of 0.9 and 1.0 V held for 2 ms and followed by a 1 ms rise, a 0.6 V level held for 2 ms, and a 1 ms fall to 0 V held for 1 ms also restarted. Without `lt_start`, the core stays off after 50 µs at 0 V at ff and at ss.

### Re-power and the discharge path

These runs decide which device empties C1. Each powers up on a 20 µs ramp with the logic held in reset, lets the core settle, and then applies the supply sequence below before a 20 µs ramp back to the full supply (other rises where stated). They ran on the schematic through `signoff sim` with gear integration, and "without MD" is the same netlist with MD deleted. The deepest kick node is the most negative value in the run.

| Corners | Supply sequence | `lt_start` | Deepest kick node (V) | Result |
|---|---|---|---|---|
| slow_cold | Fall in 2 µs, 100 µs or 3 ms to 0, 0.4, 0.8, 1.0 or 1.2 V, low for 2, 20 or 500 µs | without MD | −0.067 | all 45 restarted, t_start 7.0 to 78.9 µs |
| fast_hot | Fall in 2 µs or 3 ms to 0, 0.5, 0.9, 1.2 or 1.5 V, low for 2 µs, 500 µs or 5 ms | without MD | −0.074 | all 30 restarted, t_start 0 to 48.7 µs |
| slow_cold | Fall in 10 µs or 1 ms to 0, 0.6 or 1.0 V, low for 5 or 200 µs | with MD | −0.066 | all 12 restarted, t_start 27.5 to 59.0 µs |
| typical, fast_hot | Fall in 2 µs to 0, 0.5 or 0.8 V, low for 20 µs or 2 ms, rise in 2 µs, 1 ms or 5 ms | with MD | −0.074 | all 36 restarted, t_start at most 53.4 µs |
| typical, fast_hot | 5 ms at 0 V, a 20 µs step to 0.5 or 0.8 V, a 2 µs fall to 0 V | with and without MD | −0.26 | all restarted, node within 2 mV between the two |
| every corner | Power-up stopped at 0.6 or 1.0 V for 100 µs, a 1 µs fall to 0 V, then a full ramp | with and without MD | −0.31 (fast_hot, 0.6 V) | all restarted, node within 2 mV between the two |

`bench/discharge.sp` keeps the slow fall as a row. The supply falls to 0 V in 1 ms, stays there 200 µs and ramps again in 20 µs, so that `nbias` decays with the core before the kick node goes below ground. It gave t_start of 54.1, 68.2 and 39.7 µs at typical, slow_cold and fast_hot with MD, and 54.1, 68.3 and 39.6 µs without it.

No re-power that a supply can make was found to fail without MD, so no planted fault removes it. A fall from a running core leaves `nbias` on MF's gate, and a fall from a supply too low to run the core starts with the kick node no more than 0.3 V above ground, so the node cannot reach MD's threshold. On a rise, the only cost of a node left below ground is that the kick starts once the supply has made up that voltage.

### Latched-state region

From `.ic` `vg` = 0.05 V with the supply at 1.62 V at ss 0 C, the core reaches 40.5 nA a leg in 35 µs, with `vref` within 0.5 % at 92 µs.

## Layout

`layout/lt_start.tcl` draws the block from the kit's generated devices in 25.86 × 37.95 µm (980 µm²). C1 takes the top, with its metal4 top plate on the kick node and its metal3 bottom plate on `vdd`. The four transistors stand in one row below it, MD, MN, MK and MF from left to right, each in its own guard ring tied to its source on `vss`. MN stands beside MK with the same 1 µm gate and orientation, so the mirror ratio follows the drawn widths. `vss` and the kick node run through the row on metal2, and a second kick line above the row joins the MN and MK gates and climbs to a metal4 tab on the top plate. `vss`, `vg` and `nbias` are labelled on metal2 at the right edge of the row and `vdd` on the bottom plate. The kick node also carries a label, so that the benches can still set it with `.ic` on the extraction.

You rebuild the layout with `make build/layout/lt_start.gds`, check the match in seconds with `signoff extract signoff/lt_start.toml lt_start`, and sign it off with `signoff run signoff/lt_start.toml`. The extraction puts 51 fF between the kick node and `vdd` (the metal4 tab and the plate edges) and 9 fF to `vss`, in place of the 5 fF estimate. On the extraction, `startup` gave t_start of 63.0, 74.9 and 46.9 µs at typical, slow_cold and fast_hot on the 20 µs ramp with C1 at half supply, and 0 on the 1 ms ramp.

## Caveats

The same test is not clean at the other corners. At tt from 0.05 V the core dips to 0.06 nA and recovers in 67 µs, and from 0.3 V it stays off. At ff from 0.05 V and from 0.7 V it stays off, with or without `lt_start`. In each case the amplifier swings `vg` to the rail when it is released, `nbias` collapses, and the core is left in its zero-current state with a steady supply, which this block cannot restart. If you change the amplifier's output stage or bias leg, run the fast ramps (10 µs and shorter) at tt and ff again, because they are the power-up cases closest to this failure.

The MIM model has no leakage, so the start-up current above holds only the MOS leakage that the kit models.

## Design history

| Failure | Cause | Fix |
|---|---|---|
| First cut, with C1 straight onto MK's gate (MK and MF 4/1, no diode): at ff on the 20 µs ramp `vg` overshot to 1.42 V after the kick and the core fell to 0.23 nA before it recovered, with t_start of 71 µs | The held kick drove `vg` to ground and the core to about 1 µA a leg, so the amplifier was saturated when the kick let go | MN turns the kick into a mirrored copy of C1's current that ends with the ramp. The same run now peaks at 0.96 V, dips to 20 nA and starts in 29 µs. A slower MF alone (0.42/8) only reached 1.03 V and 166 µs |
| `nfet_01v8` 0.42/20 stopped at ss with "Pclm is not positive" | Model bin fault, like the one known for `pfet_01v8` 1/8 | Not used |
| 0.53 pF with a 1:2 mirror left the core off on the 1 ms ramp at ss | The kick was smaller than the current that couples `vg` up with the supply | 1.17 pF with a 1:8 mirror |
| 2.1 pF with a 1:8 mirror deepened the overshoot at ff after a 20 µs ramp (1.03 V, core down to 2 nA) | A larger kick drives the loop further into saturation | C1 reduced to 1.17 pF |
| A gate-grounded `nfet_01v8` 4/0.5 clamp on the kick node as a separate discharge device changed the start time by 0.1 µs or less with C1 at half supply | MF and the junctions already clamp the node near ground | Left out |
| MD (1/1, gate on `vss`) sat in the netlist as the discharge device, but no run showed it conducting, and startup and re-power passed without it | MF empties C1 whenever `nbias` holds, and `nbias` outlasts every fall | Re-power swept with and without MD (see the re-power results). MF is named as the device that empties C1, and MD is kept as the technique's discharge device for a fall after `nbias` has decayed |
| A run with a 1 ms fall to 0 V, 200 µs low, at slow_cold settled after the restart with `vg` at 2.46 V, 0.8 V above a supply of 1.651 V, and 3 mA flowing back into the supply through the Miller capacitor | Trapezoidal integration, the default, left a non-physical state with DC current through capacitors | Gear integration restarts the same run in 59 µs. Every configuration now sets it in `[spice]`, for every run |
