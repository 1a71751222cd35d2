# Layout of lt_amp

`layout/lt_amp.tcl` draws the error amplifier in Magic from the kit's generated devices. Every transistor is a single-finger device with its own guard ring. The transistors stand in four columns above a bus of horizontal metal3 lines, one line a net, and the Miller capacitor and the resistor array hang below the bus. Each device terminal reaches a vertical metal2 track in the channel beside its column through a short metal1 stub, and each track drops to its net's bus line. The guard rings are local interconnect only, so each ring gets its own contact and stub to a `vdd` or `vss` track. The PMOS of a column share one drawn n-well.

| Column | Devices, top to bottom | Matching |
|---|---|---|
| 1 | SWBP, SWAP, SWCP, then SWBN, SWAN, SWCN | none |
| 2 | MA1, MB1, MB2, MA2 | input pair common-centroid (ABBA) |
| 3 | MT1, MS1, MS2, MN, MS3, MS4, MT2 | tail and sink units symmetric about the diode MN |
| 4 | MLIM1, MC1, MLIM2, MC2, ML1, MR1, MR2, ML2, MC3, MLIM3, MC4, MLIM4, MP | load mirror interleaved (ML1, MR1, MR2, ML2) |

Cc is a 2 by 2 array of 25 um `cap_mim_m3_1` units. The generator joins the plates of each array column, so each column rises to the bus in metal4, the top plates to `itp` and the bottom plates to `cc1`. The resistor array is forty 100 um strips of `res_xhigh_po_0p69` in one generated cell. Strips 0 to 7 are Rz from `cc1` to `cc3`, and strips 8 to 39 are the bias leg from `vdd` to `rd32`. Metal1 jumpers alternate between the strip ends, so every chain ends at the top of the array, and the ends rise to the bus in metal4 through stacked vias to stay clear of the metal2 tracks. The schematic in `ip/lt_amp.spice` lists exactly these units, because LVS compares the capacitor units after merging and the resistors must carry the name that the generated cell extracts to.

Every port (`vdd vss va vb vg nbias itp itn cal cal_b aout`) is labelled on its metal3 bus line at the line's left end.

## Building and checking

You build the layout with `make build/layout/lt_amp.gds`, which runs the script in batch in `build/layout` and prints the size and Magic's own DRC count into `build/layout/lt_amp.log`. While you draw, `signoff extract signoff/lt_amp.toml lt_amp` gives the LVS match in about a second. `signoff run signoff/lt_amp.toml` runs DRC, LVS, the extraction and the loop bench at the three corners on the extracted amplifier, with the other blocks as schematics from `ip/lowtide.spice`.

## Results

Every figure comes from the extracted layout of `lt_amp` with the other blocks as schematics.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Size | none | 105.0 x 185.6 um (19490 um2 as signoff reports it) | `make build/layout/lt_amp.gds`, `signoff run signoff/lt_amp.toml` |
| DRC errors, KLayout and Magic | 0 | 0 | `signoff run signoff/lt_amp.toml` |
| LVS | match | match | `signoff run signoff/lt_amp.toml` |
| Loop phase margin | at least 50 deg | 76.15 deg typical, 79.95 deg slow_cold, 71.57 deg fast_hot | `signoff run signoff/lt_amp.toml` |
| Loop phase margin at typical, trial copy of the whole configuration | at least 50 deg | 76.15 deg (unity gain at 10.1 kHz) | `signoff sim build/trial_lt_amp/lowtide.toml loop --corner typical` |

On the schematic the same bench gave 75.46 deg at typical with the single 50 um plate and the estimated wire loads, and 76.02 deg with the four units and no wire loads. The largest extracted capacitance is 225 fF of fringe between `cc1` and `itp`, which adds to Cc.

The power-up figures of the trial copy at typical are in the table below (`signoff sim build/trial_lt_amp/lowtide.toml powerup --corner typical`, both ramps, both start-up charges).

| Figure | Limit | Result, worst of the four runs |
|---|---|---|
| Settled Vref | 1.14 to 1.26 V | 1.2227 V |
| Supply current after ready | at most 400 nA | 310.89 nA |
| Ready after the supply crosses 1.62 V | at most 2 ms | 0.987 ms |
| Vref at ready against its settled value | at most 0.5 % | 8.5e-8 % |
| Start-up circuit current after ready | at most 2 nA | 0.0012 nA |
| Residual input difference after ready | at most 0.35 mV | 0.185 mV (code 16) |
| Excursion beyond the rails | at most 0.3 V | 0 V |

The same command also ran five mismatch samples (20 us ramp, start-up capacitor at half supply). Vref stayed within 1.2143 to 1.2253 V and ready came at 0.987 ms, but sample 3 left a residual input difference of 0.468 mV against the 0.35 mV of the `mismatch_residual_input` row, which the configuration holds at slow_cold and fast_hot only. The same run with `--schematic` met it in every sample (at most 0.296 mV), with codes 14 to 22 against 12 to 19 on the extraction. The extracted netlist orders its devices differently, so the same seeds may give other draws, and this run does not show whether the layout or the draws moved the residual.

Not run: the trial copy's `powerup` and `loop` at slow_cold and fast_hot, the other benches of the whole configuration on this layout, and mismatch samples beyond the five of the typical power-up. Antenna and density rules are not checked by signoff for this block.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| LVS found one Cc column unconnected and `cc1` open in the first cut | The capacitor generator places the cell origin 0.6 um below and left of the box, not 0.3 um as a first trial suggested, so the metal4 rises started 0.3 um above the ends of the cell's own metal4 straps | The script places the box 0.6 um above and right of the wanted origin |
| KLayout and Magic reported li spacing and li area errors at the resistor array's ring tie | The ring's centre line lies 0.91 um outside the outer strip's centre, not 1.08 um, so the tie contact landed beside the ring | Tie and array placement use 0.91 um |
