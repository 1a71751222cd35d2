* Lowtide trim DAC

.subckt lt_trim vdd vss vg va vb t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b itp itn cal

* Reference follower, 128/0.5
* Deep weak inversion on purpose. At this current density the source voltage falls by about 4 %
* from 0 to 70 C, which matches the slight fall of the input pair's gm.
XMF1 pc va fs vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMF2 pc va fs vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMF3 pc va fs vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMF4 pc va fs vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Follower resistor, 46.6 MOhm
* Its length sets the LSB. One strip more or less moves the LSB by about 5 %.
XRF1 fs rf1 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF2 rf1 rf2 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF3 rf2 rf3 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF4 rf3 rf4 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF5 rf4 rf5 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF6 rf5 rf6 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF7 rf6 rf7 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF8 rf7 rf8 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF9 rf8 rf9 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF10 rf9 rf10 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF11 rf10 rf11 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF12 rf11 rf12 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF13 rf12 rf13 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF14 rf13 rf14 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF15 rf14 rf15 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF16 rf15 rf16 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF17 rf16 rf17 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF18 rf17 rf18 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF19 rf18 rf19 vss sky130_fd_pr__res_xhigh_po w=0.69 l=740
XRF20 rf19 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=740

* Supply limiter
* Five small devices in series on vg pass a few times the reference current, so the DAC turns off
* with the core. Without them the DAC alone holds itp low and keeps the core off at low codes.
XMPL1 pl1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPL2 pl2 vg pl1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPL3 pl3 vg pl2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPL4 pl4 vg pl3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPL5 pl vg pl4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference mirror, 2:1
XMPD1 pc pc pl vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD2 pc pc pl vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPC pk pc pl vdd sky130_fd_pr__pfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Copy cascode
* Gate on pc, and wide, so that the copy sees the difference of two Vsg (about 0.19 V) at any supply.
XMPK nref pc pk vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Replica, 32 units
XMR1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR3 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR4 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR5 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR6 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR7 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR8 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR9 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR10 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR11 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR12 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR13 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR14 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR15 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR16 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR17 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR18 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR19 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR20 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR21 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR22 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR23 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR24 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR25 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR26 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR27 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR28 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR29 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR30 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR31 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR32 nref nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bit 0 unit
* Every unit is 2/6 at about 0.1 nA, about 3 % sigma(dI/I) in weak inversion. The 31 units of the
* major transition give its step a sigma of 17 %, against 33 % with 1/3 units, which left gaps in the
* DAC that no search could close. Larger units would slow nref, which comes within 1 mV of its
* final level 300 us into a 20 us power-up at slow_cold, as the first comparison starts.
XMU0_1 u0 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bit 1 units
XMU1_1 u1 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU1_2 u1 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bit 2 units
XMU2_1 u2 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2_2 u2 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2_3 u2 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU2_4 u2 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bit 3 units
XMU3_1 u3 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_2 u3 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_3 u3 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_4 u3 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_5 u3 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_6 u3 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_7 u3 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU3_8 u3 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Bit 4 units
XMU4_1 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_2 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_3 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_4 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_5 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_6 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_7 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_8 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_9 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_10 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_11 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_12 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_13 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_14 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_15 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMU4_16 u4 nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Offset unit
XMUC uc nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Unit cascodes
* Widths in proportion to the bit weight, so that every unit drain sits near 0.31 V whatever the
* supply. Without them the LSB moved by 5 % from 1.62 to 1.98 V.
* Gates on vb, not va. The unit drains follow the supply, and their overlap charge on vb cancels
* part of the follower's on va, which gains 1 dB of supply rejection at 1 kHz at slow_cold.
XMK0 d0 vb u0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1 d1 vb u1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK2 d2 vb u2 vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK3 d3 vb u3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMK4 d4 vb u4 vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMKC itp vb uc vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Half-step unit
* It sinks one unit from itp only while cal is high, so that every comparison is made half a step
* from the code under test and the search ends within half a step of zero, not up to a whole one.
* While cal is low the unit sinks from vg, which sits about 0.1 V below itp. Left idle, dh fell to
* ground, and recharging it from itp at each rise of cal added about 0.12 mV to every comparison.
XMUH uh nref vss vss sky130_fd_pr__nfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMKH dh vb uh vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH itp cal dh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSHD vg half_off dh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIHN half_off cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIHP half_off cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Steering switches
XS0N itn t0 d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0P itp t0_b d0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1N itn t1 d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P itp t1_b d1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N itn t2 d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P itp t2_b d2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3N itn t3 d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P itp t3_b d3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4N itn t4 d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4P itp t4_b d4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Estimated wire loads
CWFS fs vss 5f
CWPL pl vss 2f
CWPC pc vss 5f
CWPK pk vss 2f
CWNREF nref vss 10f
CWU4 u4 vss 5f
CWD0 d0 vss 3f
CWD1 d1 vss 3f
CWD2 d2 vss 3f
CWD3 d3 vss 3f
CWD4 d4 vss 5f

.ends lt_trim
