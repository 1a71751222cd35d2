* Lowtide PTAT core

.subckt lt_core vdd vss vg va vb vref vbe

* Mirror P1, P2, P3
* Each leg is two columns of ten 2/8 devices in series: 4/80 in all, 320 um2 of gate, so that
* sigma(dI/I) stays near 0.3 % in moderate inversion. The kit's pfet_01v8 bin above L = 8 drove the
* inner nodes of a 2/20 stack to -4 V in a 20 us power-up, so no device here is longer than 8 um.
XP1A1 p1a1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A2 p1a2 vg p1a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A3 p1a3 vg p1a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A4 p1a4 vg p1a3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A5 p1a5 vg p1a4 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A6 p1a6 vg p1a5 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A7 p1a7 vg p1a6 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A8 p1a8 vg p1a7 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A9 p1a9 vg p1a8 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1A10 va vg p1a9 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B1 p1b1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B2 p1b2 vg p1b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B3 p1b3 vg p1b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B4 p1b4 vg p1b3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B5 p1b5 vg p1b4 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B6 p1b6 vg p1b5 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B7 p1b7 vg p1b6 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B8 p1b8 vg p1b7 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B9 p1b9 vg p1b8 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1B10 va vg p1b9 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A1 p2a1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A2 p2a2 vg p2a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A3 p2a3 vg p2a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A4 p2a4 vg p2a3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A5 p2a5 vg p2a4 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A6 p2a6 vg p2a5 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A7 p2a7 vg p2a6 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A8 p2a8 vg p2a7 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A9 p2a9 vg p2a8 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2A10 vb vg p2a9 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B1 p2b1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B2 p2b2 vg p2b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B3 p2b3 vg p2b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B4 p2b4 vg p2b3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B5 p2b5 vg p2b4 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B6 p2b6 vg p2b5 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B7 p2b7 vg p2b6 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B8 p2b8 vg p2b7 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B9 p2b9 vg p2b8 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2B10 vb vg p2b9 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A1 p3a1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A2 p3a2 vg p3a1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A3 p3a3 vg p3a2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A4 p3a4 vg p3a3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A5 p3a5 vg p3a4 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A6 p3a6 vg p3a5 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A7 p3a7 vg p3a6 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A8 p3a8 vg p3a7 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A9 p3a9 vg p3a8 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3A10 vref vg p3a9 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B1 p3b1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B2 p3b2 vg p3b1 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B3 p3b3 vg p3b2 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B4 p3b4 vg p3b3 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B5 p3b5 vg p3b4 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B6 p3b6 vg p3b5 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B7 p3b7 vg p3b6 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B8 p3b8 vg p3b7 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B9 p3b9 vg p3b8 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP3B10 vref vg p3b9 vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Q1, two units
* Two units against sixteen keep the 8:1 ratio while averaging the 1.7 % Is mismatch of one unit.
XQ1A vss vss va sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ1B vss vss va sky130_fd_pr__pnp_05v5_W0p68L0p68

* Q8, sixteen units
XQ8A vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8B vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8C vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8D vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8E vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8F vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8G vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8H vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8I vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8J vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8K vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8L vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8M vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8N vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8O vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8P vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68

* R1, four strips
* Every strip of R1 and R2 is the same 0.69/100 unit (315 kOhm), so that the two can be interdigitated.
XR1A vb r1n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR1B r1n1 r1n2 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR1C r1n2 r1n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR1D r1n3 qe vss sky130_fd_pr__res_xhigh_po_0p69 l=100

* R2, 40 strips and a trim strip
* The 50 um trim strip centres the temperature coefficient with the resistor TC restored.
XR2_1 vref r2n1 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_2 r2n1 r2n2 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_3 r2n2 r2n3 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_4 r2n3 r2n4 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_5 r2n4 r2n5 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_6 r2n5 r2n6 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_7 r2n6 r2n7 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_8 r2n7 r2n8 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_9 r2n8 r2n9 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_10 r2n9 r2n10 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_11 r2n10 r2n11 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_12 r2n11 r2n12 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_13 r2n12 r2n13 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_14 r2n13 r2n14 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_15 r2n14 r2n15 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_16 r2n15 r2n16 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_17 r2n16 r2n17 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_18 r2n17 r2n18 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_19 r2n18 r2n19 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_20 r2n19 r2n20 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_21 r2n20 r2n21 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_22 r2n21 r2n22 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_23 r2n22 r2n23 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_24 r2n23 r2n24 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_25 r2n24 r2n25 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_26 r2n25 r2n26 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_27 r2n26 r2n27 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_28 r2n27 r2n28 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_29 r2n28 r2n29 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_30 r2n29 r2n30 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_31 r2n30 r2n31 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_32 r2n31 r2n32 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_33 r2n32 r2n33 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_34 r2n33 r2n34 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_35 r2n34 r2n35 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_36 r2n35 r2n36 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_37 r2n36 r2n37 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_38 r2n37 r2n38 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_39 r2n38 r2n39 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_40 r2n39 r2n40 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
XR2_T r2n40 vbe vss sky130_fd_pr__res_xhigh_po_0p69 l=50

.ends lt_core
