# Layout of lt_amp

`layout/lt_amp.tcl` draws the error amplifier in Magic from the kit's generated devices. Every transistor is a single-finger device with its own guard ring, and none is longer than 8 um, because the kit's `pfet_01v8` bin above L = 8 um drove the inner nodes of long stacks far below ground during a power-up. The transistors stand in five columns above a bus of horizontal metal3 lines, one line a net, and the Miller capacitor and the resistor array hang below the bus. Each device terminal reaches a vertical metal2 track in the channel beside its column through a short metal1 stub, and each track drops to its net's bus line. The guard rings are local interconnect only, so each ring gets its own contact and stub to a `vdd` or `vss` track. The PMOS of a column share one drawn n-well.

The inner nodes of the series stacks (`ml1` to `ml4`, `mr1` to `mr4`, `l1` to `l4`, `c1` to `c4`) and `cs` are local tracks that span only their own stubs and never reach the bus. The source and drain of every second device in a stack are swapped, so both stubs of an inner node land in the same channel. Inner nodes whose stubs do not overlap share one track, which keeps the right channel of column 5 to a single track.

| Column | Devices, top to bottom | Matching |
|---|---|---|
| 1 | SWBP, SWAP, SWCP, then SWBN, SWAN, SWCN | none |
| 2 | MA1, MB1, MB2, MA2 | input pair common-centroid (ABBA) |
| 3 | MT1, MS1, MS2, MN, MS3, MS4, MT2 | tail and sink units symmetric about the diode MN |
| 4 | ML1, MR1, MR2, ML2, ML3, MR3, MR4, ML4, ML5, MR5, then MP | load mirror interleaved (ABBAABBAAB) |
| 5 | MLIMkA, MLIMkB, MCkA, MCkB for k = 1 to 4 | four identical units, one below the other |

Each unit of column 5 is the chain from `vdd` through the limit stack to `cs` and on through the second-stage stack to `aout`. The benches probe `cs` (`v(xlt.xamp.cs)`), and it is no port, so the script puts a label on its metal2 track to keep the name in the extraction.

Cc is a 2 by 2 array of 25 um `cap_mim_m3_1` units. The generator joins the plates of each array column, so each column rises to the bus in metal4, the top plates to `itp` and the bottom plates to `cc1`. The resistor array is forty 100 um strips of `res_xhigh_po_0p69` in one generated cell. Strips 0 to 7 are Rz from `cc1` to `cc3`, and strips 8 to 39 are the bias leg from `vdd` to `rd32`. Metal1 jumpers alternate between the strip ends, so every chain ends at the top of the array, and the ends rise to the bus in metal4 through stacked vias to stay clear of the metal2 tracks. The schematic in `ip/lt_amp.spice` lists exactly these units, because LVS compares the capacitor units after merging and the resistors must carry the name that the generated cell extracts to.

Every port (`vdd vss va vb vg nbias itp itn cal cal_b aout`) is labelled on its metal3 bus line at the line's left end.

## Building and checking

You build the layout with `make build/layout/lt_amp.gds`, which runs the script in batch in `build/layout` and prints the size and Magic's own DRC count into `build/layout/lt_amp.log`. While you draw, `signoff extract signoff/lt_amp.toml lt_amp` writes the extracted netlist to `build/extracted/lt_amp.spice` in about two seconds, where you can check the node names, and `signoff run -j 2 signoff/lt_amp.toml --only lvs` gives the LVS match in about as long. `signoff run signoff/lt_amp.toml` runs DRC, LVS, the extraction and the loop bench at the three corners on the extracted amplifier, with the other blocks as schematics from `ip/lowtide.spice`.

## Results

Every figure comes from the extracted layout of `lt_amp` with the other blocks as schematics.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Size | none | 105.03 x 192.32 um (20193 um2 as signoff reports it) | `make build/layout/lt_amp.gds`, `signoff run signoff/lt_amp.toml` |
| DRC errors, KLayout and Magic | 0 | 0 | `signoff run signoff/lt_amp.toml` |
| LVS | match | 88 devices and 11 ports match | `signoff run signoff/lt_amp.toml` |
| Extracted wiring capacitance | none | 814.9 fF | `signoff run signoff/lt_amp.toml` |
| Loop phase margin | at least 50 deg | 77.43 deg typical, 80.69 deg slow_cold, 73.58 deg fast_hot | `signoff run signoff/lt_amp.toml` |

The trial copy of the whole configuration (`build/trial_lt_amp/lowtide.toml`, with a `[[cell]]` entry that points `lt_amp` at its layout) gave the figures below. The schematic column is the same command with `--schematic`.

| Bench and corner | Figure | Extracted | Schematic |
|---|---|---|---|
| loop, typical | phase margin, unity gain | 77.43 deg, 9.80 kHz | 77.42 deg, 10.15 kHz |
| loop, fast_hot | phase margin, unity gain | 73.58 deg, 12.12 kHz | 73.45 deg, 12.62 kHz |
| latch, typical | core start, Vref at end | 26.27 us, 1.2212 V | 25.87 us, 1.2212 V |
| latch, fast_hot | core start, Vref at end | 45.72 us, 1.2158 V | 43.51 us, 1.2158 V |
| startup, typical, four runs | slowest core start | 66.78 us | 62.88 us |
| startup, typical, four runs | largest rail excursion | 0.073 V | 0.085 V |
| startup, typical, ten mismatch samples | core start | 59.7 to 72.5 us | 58.8 to 67.0 us |
| startup, typical, ten mismatch samples | Vref at end | 1.1993 to 1.2439 V | 1.2035 to 1.2454 V |

Every row of the trial copy that these benches feed was met. In the 20 us start-up with the start-up capacitor at half supply, `cs` stayed between 0 and 1.79 V.

Not run: `powerup`, `repower`, `trim`, `line`, `psrr` and `tempco` on this layout, the loop and latch benches at slow_cold, and the start-up bench at slow_cold and fast_hot. Antenna and density rules are not checked by signoff for this block.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| LVS found one Cc column unconnected and `cc1` open in the first cut | The capacitor generator places the cell origin 0.6 um below and left of the box, not 0.3 um as a first trial suggested, so the metal4 rises started 0.3 um above the ends of the cell's own metal4 straps | The script places the box 0.6 um above and right of the wanted origin |
| KLayout and Magic reported li spacing and li area errors at the resistor array's ring tie | The ring's centre line lies 0.91 um outside the outer strip's centre, not 1.08 um, so the tie contact landed beside the ring | Tie and array placement use 0.91 um |
