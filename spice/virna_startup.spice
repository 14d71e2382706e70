* virna_startup: kicks the bias and source loops until replicas of both loop currents flow

.subckt virna_startup vdd vss pb pc pg nb ns vb

* sense chain
* pb replica at twice the W/L of a bias mirror branch, so that pg limits the chain
xchain_pb chain_pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pg replica, three fingers of the source mirror: 4.7 to 5.2 nA at the operating point,
* above the hold current at every corner, so the kick can release before the loops overshoot
xchain_pg_a chain_pg pg chain_pb vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchain_pg_b chain_pg pg chain_pb vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xchain_pg_c chain_pg pg chain_pb vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode at pc: keeps the chain off while the bias loop is dead and pb or pg float
xchain_pc sense pc chain_pg vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dead detectors
* pc near vdd (bias loop dead) pulls sense to vb; 160 um long, and pc - vb is at most 0.04 V
* once running, so it leaks about 1 pA; w=0.64 because w=0.42 at l=20 has no valid ss bin
xdead_pc_a sense pc dead_pc_1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pc_b dead_pc_1 pc dead_pc_2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pc_c dead_pc_2 pc dead_pc_3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pc_d dead_pc_3 pc dead_pc_4 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pc_e dead_pc_4 pc dead_pc_5 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pc_f dead_pc_5 pc dead_pc_6 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pc_g dead_pc_6 pc dead_pc_7 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pc_h dead_pc_7 pc vb vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
* pg near vdd with the bias loop running (source loop dead) pulls sense to ns; 80 um long,
* it leaks 84 pA into ns at ff_hot where pg - ns is 0.74 V, and far less at the other corners
xdead_pg_a sense pg dead_pg_1 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pg_b dead_pg_1 pg dead_pg_2 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pg_c dead_pg_2 pg dead_pg_3 vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
xdead_pg_d dead_pg_3 pg detect vss sky130_fd_pr__nfet_01v8 w=0.64 l=20 ad=0.186 as=0.186 pd=1.86 ps=1.86
* lvt diode: one more threshold in the pg detector, and it blocks current back from ns
xdetect detect detect ns vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* sense inverters
* strong short pfet against a long nfet: trip near 0.7 V at ss_cold, above the detector floor
xsense_p kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsense_n kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum inverter
xrelease_p release kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrelease_n release kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kick reference
* 80 um long: 140, 260 and 420 nA at ss_cold, tt and ff_hot, drawn only while kicking
xdrive_a kick_gate release drive_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_b drive_1 release drive_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_c drive_2 release drive_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_d drive_3 release vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* mirror diode, W/L = 1, the reference for every kick ratio below
xkick_diode kick_gate kick_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* empties kick_gate at release, so no mirror tail is left on the loop nodes
xkick_reset kick_gate release vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* kicks
* W/L = 0.21 of the diode: about 70 nA from pb at tt (30 to 120 nA over the corners)
xkick_pb pb kick_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W/L = 0.1: about 40 nA from pc, which opens the cascodes
xkick_pc pc kick_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* W/L = 0.1: about 40 nA into the pfet mirror that charges ns
xcharge_n charge_gate kick_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1:1 into ns, near 2 I_OUT, so that m7 takes it without lifting vp
xcharge_diode charge_gate charge_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcharge charge charge_gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* passes the charge only once pc is down; before that a high ns would hold sense up through
* the pg detector's diode path and the chain
xcharge_pc ns pc charge vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ties charge_gate to vdd at release
xcharge_reset charge_gate kick vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold
* 80 um long, W/L = 0.005 of the diode: 1.2 to 3.7 nA over the corners, a quarter to three
* quarters of the chain current at the operating point, holds sense low until the chain passes it
xhold_a sense kick_gate hold_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_b hold_1 kick_gate hold_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_c hold_2 kick_gate hold_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_d hold_3 kick_gate hold_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_e hold_4 kick_gate hold_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_f hold_5 kick_gate hold_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_g hold_6 kick_gate hold_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhold_h hold_7 kick_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, estimated; removed once drawn
* charge floats while pc is high; without a load on it the transient fell into steps of a few ns
cw_sense sense vss 5f
cw_kick kick vss 3f
cw_release release vss 3f
cw_kick_gate kick_gate vss 10f
cw_charge_gate charge_gate vdd 5f
cw_charge charge vdd 2f
cw_chain_pb chain_pb vdd 2f
cw_chain_pg chain_pg vdd 2f
cw_detect detect vss 3f
.ends virna_startup
