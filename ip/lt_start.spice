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
* MF is also the device that empties C1 when the supply falls. C1 drives the kick node below
* ground, and MF, whose gate still holds nbias, conducts in reverse. nbias decays only after the
* core has stopped, so every re-power run kept the node within 75 mV of ground.
XMF kick nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Discharge device
* Gate on ground, so it conducts only with the kick node below about -0.4 V. It empties C1 if the
* supply falls after nbias has decayed, which MF cannot do, before the n+ junctions on the node
* would. No re-power run has driven the node that far, and removing MD changed no run.
XMD kick vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lt_start
