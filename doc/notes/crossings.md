# Corner crossings

The three sign-off corners pair slow transistors with low supply and cold, and fast transistors with high supply and hot. The crossings below pair them the other way, and pair the passives against the transistors. `bench/crossings.toml` adds them as corners to the whole-circuit configuration, so every run simulates the extracted `lt_core`, `lt_amp` and `lt_start` with the other blocks on their schematics. It is run by hand, outside CI.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| `slow_high` | ss | 1.98 V | 0 C | high |
| `fast_low` | ff | 1.62 V | 70 C | low |
| `sf_cold`, `sf_hot` | sf | 1.62 V | 0 C, 70 C | typical |
| `fs_cold`, `fs_hot` | fs | 1.62 V | 0 C, 70 C | typical |
| `fast_res_high` | ff | 1.98 V | 70 C | high |
| `slow_res_low` | ss | 1.62 V | 0 C | low |

## Commands

With `C=slow_high,fast_low,sf_cold,sf_hot,fs_cold,fs_hot,fast_res_high,slow_res_low`:

```
signoff sim bench/crossings.toml latch loop line psrr trimstep discharge tempco --corner $C --samples 0
signoff sim bench/crossings.toml startup --corner $C --at tramp=2e-5 --at cstart=0.5 --samples 0
signoff sim bench/crossings.toml powerup tempco --corner $C --at tramp=2e-5 --at cstart=0.5 --samples 0
```

The start-up and power-up runs take the 20 us ramp with C1 at half supply, the hardest start in the sign-off corners. Each block's shortest bench is among them: `startup` and `discharge` for `lt_core` and `lt_start`, `loop` and `latch` for `lt_amp`, `trimstep` for `lt_trim`, `powerup` for `lt_ctrl` and the logic, and `tempco` for `lt_vout`.

## Results

| Corner | Start-up (us) | Power-up Vref (V) | Residual (mV) | Supply (nA) | Phase margin (deg) | Line (mV) | TC (ppm/C) | Step drift | PSRR (dB) |
|---|---|---|---|---|---|---|---|---|---|
| `slow_high` | 84.5 | 1.2275 | 0.067 | 247 | 81.2 | 1.20 | 20.1 | 0.47 % | 43.9 |
| `fast_low` | 50.0 | 1.2186 | 0.084 | 415 | 72.5 | 1.12 | 16.5 | 1.18 % | 42.1 |
| `sf_cold` | 69.7 | 1.2229 | 0.060 | 285 | 76.1 | 1.65 | 14.7 | 0.83 % | 36.0 |
| `sf_hot` | 64.3 | 1.2181 | 0.077 | 350 | 77.0 | 1.28 | 14.7 | 0.83 % | 40.2 |
| `fs_cold` | 70.2 | 1.2262 | 0.018 | 282 | 76.1 | 0.99 | 20.0 | 0.84 % | 42.4 |
| `fs_hot` | 65.7 | 1.2204 | 0.066 | 346 | 77.1 | 1.01 | 20.0 | 0.84 % | 42.1 |
| `fast_res_high` | 80.0 | 1.2212 | 0.038 | 303 | 82.3 | 1.12 | 18.6 | 0.40 % | 43.8 |
| `slow_res_low` | 59.6 | 1.2244 | 0.067 | 336 | 70.8 | 1.22 | 17.6 | 1.31 % | 40.7 |

Every power-up reached ready 0.985 to 0.989 ms after the supply crossed 1.62 V with code 17, and every run kept its watched nodes within 0.11 V of the rails. The restart after a slow fall to 0 V took 41 to 74 us, and the release from the latched state 6 to 52 us. The `tempco` and `trimstep` commands sweep the temperature themselves, so a crossing's own temperature changes nothing in them, and the cold and hot crossings of one process give the same figures.

The supply current at `fast_low` (415 nA) is above the 400 nA of the IP's summary, as it is at `fast_hot`. The specification binds the current at typical only.

## Failures met and mended

| Case | Cause | Fix |
|---|---|---|
| `loop` at `sf_cold` found an operating point with Vref at 0.964 V and the drop across R1 at 0.96 of VT ln 8, and its guard rows failed | The DC solver settled in a false state. The 54 inner nodes of the mirror stacks were not seeded | `loop.sp` and `psrr.sp` seed the inner nodes. The loop then found the working point (76.1 deg) |
| `psrr` at `slow_res_low` found Vref at 1.118 V | The same | The same. 40.7 dB at the working point |

The PSRR at `sf_cold` (36.0 dB) misses the 40 dB stretch figure, as `slow_cold` does. It is printed and gates nothing.
