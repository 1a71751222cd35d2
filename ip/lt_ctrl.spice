* Lowtide switch drivers and detectors

.subckt lt_ctrl vdd vss cal trim0 trim1 trim2 trim3 trim4 cal_b t0 t1 t2 t3 t4 t0_b t1_b t2_b t3_b t4_b aout vg nbias cmp core_ok

* Hold switch
* It sits here, between the amplifier output and the mirror gates, so that the loop bench can break
* the loop at aout with every path from vg, the bias leg included, on the far side.
XSWHN aout cal_b vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSWHP aout cal vg vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Calibration complement
XICN cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XICP cal_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Trim drivers
* L = 0.5 throughout keeps the static leakage of the drivers well under 1 nA at fast_hot.
XIB0N t0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB0P t0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT0N t0 t0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT0P t0 t0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB1N t1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB1P t1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT1N t1 t1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT1P t1 t1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB2N t2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB2P t2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT2N t2 t2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT2P t2 t2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB3N t3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB3P t3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT3N t3 t3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT3P t3 t3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB4N t4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB4P t4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT4N t4 t4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT4P t4 t4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Comparator readout
* A PMOS pair compares aout with vg, where the hold switch left it when cal rose, so the decision
* falls at the closed loop's balance at every corner. Reading aout against a gate threshold at about
* half the supply left a bias of -0.04 to +0.02 mV at the amplifier input that changed sign between corners.
* Both inputs are gates only, because vg floats on its own capacitance during the decision.
* The stage runs only while cal is high and rdo is held low otherwise, so it draws nothing after ready.

* Enable switch, minimum size at L = 0.5 for low leakage after ready
XRS rs cal_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Tail on vg
* Its current follows the core's over corners. The detector's 0.5/8 size, because W = 0.42 and
* W = 1 stop at ss at long lengths.
XRT rtail vg rs vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6

* Input pair, 1/2
* Its few millivolts of mismatch are worth a few microvolts at the amplifier input after 40 us of
* open-loop gain. Small overlap keeps the kick onto aout at cal rise small.
XRA rdm aout rtail vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRB rdo vg rtail vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Mirror load, 1/2 for output resistance
XRMD rdm rdm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRMO rdo rdm vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Output clear, minimum size
XRCL rdo cal_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Readout gating
* A NAND with cal keeps cmp low and every gate idle once calibration is over. cmp is high when
* aout is above vg during calibration.
XRNA rd_b rdo rdn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRNB rdn cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRPA rd_b rdo vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRPB rd_b cal vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRON cmp rd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XROP cmp rd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Core-running detector
* A copy of the core current (about 10 nA) against a copy of the bias leg (about 2 nA). Both are zero
* in the zero-current state, where the node keeps its power-up level of 0 V.
XDP1 dp1 vg vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6
XDP2 dp2 vg dp1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6
XDP3 dp3 vg dp2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6
XDP4 dp4 vg dp3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6
XDP5 det vg dp4 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.6 ps=1.6
XDN det nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XDIN det_b det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDIP det_b det vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDON core_ok det_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDOP core_ok det_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Estimated wire loads
CWCALB cal_b vss 10f
CWDET det vss 5f
CWRD rd_b vss 5f
CWRT rtail vss 2f
CWRM rdm vss 2f
CWRO rdo vss 3f

.ends lt_ctrl
