# Changes to the block plan

Two changes were made to the block plan while the first transistor-level cut was built. Both move a device between blocks and leave the analog function as planned.

## R2 moves into lt_core

R1 sets the core current and R2 sets the PTAT part of Vref, so Vref depends on the ratio R2/R1 (about 10.4). A 1 % difference in sheet resistance or width between two resistors placed apart moves Vref by about 5.8 mV, more than the whole 1-sigma budget. With R1 in `lt_core` and R2 in `lt_vout`, the two could not be interdigitated, and an extracted `lt_core` would pair a drawn R1 with a schematic R2.

R1 and R2 are now built in `lt_core` from one unit strip of `res_xhigh_po` (w = 0.69 um, l = 100 um, about 315 kOhm). R1 is 4 strips. R2 is 40 strips and one shorter strip (l = 50 um) that centres the temperature coefficient. The lower end of R2 is a new port, `vbe`, which goes to the emitter of Q3. `lt_vout` keeps Q3 alone.

| Block | Ports before | Ports now |
|---|---|---|
| `lt_core` | `vdd vss vg va vb vref` | `vdd vss vg va vb vref vbe` |
| `lt_vout` | `vref vss` | `vbe vss` |

## The hold switch moves into lt_ctrl

The loop is measured by Tian's method at one break point, which every feedback path must cross. The bias leg that makes `nbias` has its gate on `vg` and sits inside `lt_amp`. With the hold switch in `lt_amp` as well, a break at the amplifier's `vg` port would leave the local loop through the bias leg and the second-stage sink inside the amplifier, and the measured margin would not include it.

The hold switch (a transmission gate between `aout` and `vg`, open while `cal` is high) is now in `lt_ctrl`, which already has both nets as ports. The loop bench breaks the loop on the `aout` net between `lt_amp` and `lt_ctrl`, so the main loop and the bias loop both cross the break. No port changes.

## A re-power bench

A bench `repower` was added. After ready the supply falls to 0.6 V in 20 us, stays there for 50 us, and ramps back to the corner's supply in 20 us, while the chip's power-on reset follows the supply through 1.55 V. Ready must rise again within 2 ms of the second crossing of 1.62 V, with Vref settled, at every corner. It shows that the discharge device in the start-up circuit empties C1 during a short dip.

## The loop closes at the start of each decision

In calibration the first stage's output `itp` has no defined DC level, so it integrates the imbalance of each decision. With about 2 pF on it, the next decision first had to undo the last one, and the comparator decided on the running sum. The calibrated spread of 20 samples at typical was then no better than the raw spread.

`cal` is now high only for periods 2 to 5 of each 8-period decision. `cmp` is read at the end of period 5, so the comparator has four periods, and the loop stays closed for the four periods between comparisons (6 and 7 of one decision, 0 and 1 of the next). The closed loop brings `itp` back to its trip point before each comparison. The trial code is applied at the start of the decision as before. The whole sequence keeps its length, and ready still rises 93 periods after the first edge that reads `core_ok` high.

## The trim reference is a follower on va

The plan made the DAC's reference from a PTAT copy of `vg` and a CTAT leg. A small device on `vg` does not copy the core current over temperature (a 0.5/20 copy changed by -4.6 to +14 % over 0 to 70 C against +25 % for the core), and a wide one puts hundreds of square micrometres of gate on `vg`. The input pair's gm falls only about 2.6 % over the range, because its tail follows the core current. The reference is therefore one `nfet_01v8` follower (128/0.5) on `va` into 46.6 MOhm of `res_xhigh_po`, in deep weak inversion, whose current falls about 4 % over 0 to 70 C. It feeds a 2:1 PMOS mirror into 32 replica units of 1/3, which drive the 32 DAC units at about 105 pA each. Two 0.5/20 PMOS devices on `vg` supply the reference leg, so the DAC turns off with the core. The DAC draws about 13 nA in all.

## Two benches run as transients

`line` lowers the supply from 1.98 V to 1.62 V at 0.1 V/ms in a transient, and each temperature point of `tempco` is a 500 us power-up with the code held. DC continuation and single operating points fell into the latched state at low supply and at 0 C, and a transient keeps the working point.

## No PMOS longer than 8 um

Every `pfet_01v8` stack that was built from 20 um devices (the core mirror, the amplifier's load, second stage and limit, the trim limiter and the detector copy) is now built from devices of 8 um or less, with the same W/L. The kit's model above L = 8 um drove the inner nodes of those stacks to about −4 V during a fast power-up (`long_pfet_stacks.md`). No port changes.

## A half-step unit during comparisons

A successive approximation on a plain DAC ends one-sided: the calibrated code leaves a residual between zero and one whole step at the amplifier input, and a comparator offset of a few microvolts pushes it past one step. In the schematic runs at typical and slow_cold the residual was 0.350 and 0.371 mV against a step of 0.347 and 0.341 mV.

`lt_trim` now has one more unit, which sinks from `itp` only while `cal` is high, through a switch driven by `cal`. Every comparison is then made half a step away from the code under test, so the successive approximation ends with a residual within half a step on either side. In normal operation the unit is off and takes no current from the amplifier. `lt_trim` gains the port `cal`.

| Block | Ports before | Ports now |
|---|---|---|
| `lt_trim` | `vdd vss vg va t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b itp itn` | `vdd vss vg va t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b itp itn cal` |

## DAC cascodes on vb

The gates of the trim DAC's unit cascodes (every bit, the offset unit and the half-step unit) are on `vb` instead of `va`. The loop holds `vb` at `va`, so every unit drain still sits near 0.31 V. The unit drains follow the supply with `itp` and `itn`, and their overlap charge now lands on `vb`, where it cancels part of the follower's charge on `va`. The supply rejection at 1 kHz at slow_cold rose from 39.5 to 40.5 dB, and the three attempts that led to it are in `psrr.md`. `lt_trim` gains the port `vb`.

| Block | Ports before | Ports now |
|---|---|---|
| `lt_trim` | `vdd vss vg va t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b itp itn cal` | `vdd vss vg va vb t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b itp itn cal` |

## The supply floor

The project's own rows hold `vref` down to a 1.4 V supply (`supply_floor.md`). Held-code runs split the loss at 1.4 V between the output leg P3 and the amplifier's first stage, with the trim DAC's share under 0.01 mV. Three blocks changed, and no port changed.

- `lt_amp`: the first stage's load, five 2/8 PMOS devices in series a side (2/40), is one 10/8 device a side, and the second stage is four 14/8 units instead of four stacks of two 2/8. The load's Vsg falls by about 0.2 V, so the input pair and the DAC's unit cascodes stay saturated at 1.4 V, and the input offset moves by 0.015 to 0.032 mV from 1.8 to 1.4 V instead of 0.77 to 2.14 mV (`amplifier_floor.md`).
- `lt_trim`: every DAC unit is 2/6 instead of 1/3, which halves the unit's current mismatch and the step error at the major transitions. While `cal` is low the half-step unit sinks from `vg` through a new switch instead of pulling its drain to ground, so the rise of `cal` no longer takes charge from `itp` (`lt_trim.md`).
- `lt_ctrl`: the comparator readout compares `aout` with `vg` in a PMOS pair that runs only while `cal` is high, instead of a NAND whose threshold sat at about half the supply (`readout.md`).

The low-voltage cascode mirror for P1 and P2 was built and drawn but is not landed (`core_cascode.md`), so the output leg still limits the held-code rows at 1.4 V.

Every power-up now ends 300 us after `ready`, the power-up deck releases reset from a named threshold `vpor`, and the benches `floor` and `sag` are new.

## Shorter runs

No circuit changed. Power-ups end 160 us after `ready`, the calibrations of `tempco` and `floor` 10 us after it, the re-power 160 us after its second `ready`, and the sag starts 160 us after `ready` and ends 100 us after the supply is back. The clock node has no pin capacitor. Held-code points after the first of a chain start from a seeded operating point, and the trim reach has its own bench, `reach`, so that the planted DAC fault no longer reruns the whole model bench (`cpu_time.md`).

