* Lowtide start-up

.subckt lt_start vdd vss vg nbias

* Kick capacitor C1, 1.2 pF
* The top plate is the kick node, so that the bottom plate's substrate capacitance sits on vdd.
XC1 kick vdd sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* Kick mirror, 1:8
* Eight times C1 outweighs the gate capacitance that pulls vg up with the supply, so vg falls
* behind the supply at any ramp rate. A larger ratio or C1 only deepens the overshoot after
* a fast ramp.
XMN kick kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK vg kick vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Feedback device
* MF also empties C1 when the supply falls. The kick node is then driven below ground, and MF,
* whose gate still holds nbias, conducts in reverse and keeps the node near 0 V.
XMF kick nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Discharge device
* Gate on ground, so it conducts only when the kick node is below ground. It keeps emptying C1 in
* a long supply dip after nbias has decayed, and clamps the node well above the n+ junctions.
XMD kick vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Estimated wire loads
CWKICK kick vss 5f

.ends lt_start
