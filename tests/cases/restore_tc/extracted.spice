* lt_core, extracted by Magic
.subckt lt_core vdd vss vg va vb vref vbe
X0 net_11_095_108_565 net_12_265_6_565 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
X1 vb net_7_585_6_565 vss sky130_fd_pr__res_xhigh_po_0p69 l=100
X2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=26.68 ps=210.67999 w=2 l=8
X3 net_61_35_n19_83 vbe vss sky130_fd_pr__res_xhigh_po_0p69 l=50
X4 p2a7 vg p2a8 vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X5 vss vss qe sky130_fd_pr__pnp_05v5_W0p68L0p68
X6 itp cc1 sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 net_11_095_108_565 net_13_435_108_565 3.7606e-16
Cw1 vref vss 3.74631e-15
.ends lt_core
