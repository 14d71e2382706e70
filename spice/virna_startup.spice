* virna_startup: kicks the bias and source loops while either of them carries no current

.subckt virna_startup vdd vss pb pc pg nb ns vb

* bias loop flag: high while the bias loop runs
* pull-up: a pb replica (w=1 l=6x20, about 0.3 nA), off when the loop is dead and pb sits at vdd
xbias_upa bias_up pb bias_up_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_upb bias_up_1 pb bias_up_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_upc bias_up_2 pb bias_up_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_upd bias_up_3 pb bias_up_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_upe bias_up_4 pb bias_up_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_upf bias_up_5 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down gated by pb against vb: a dead loop gives V_GS = vdd and hundreds of nA, a running one
* pb - vb of 0.4 V at most (ff_hot), where the l=60 stack leaks under 0.1 nA; it needs no current
* from either loop, so it also finds a loop that died with the flag high
xbias_deada bias_up pb bias_dead_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_deadb bias_dead_1 pb bias_dead_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_deadc bias_dead_2 pb vb vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source loop flag: high while the source loop runs
* pull-up: a pg replica of three mirror fingers in series (about 0.3 nA), off while pg sits at vdd;
* two in series drew 1.1 nA at ff_hot once the bias current was doubled
xsource_upa source_up pg source_up_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_upb source_up_1 pg source_up_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_upc source_up_2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down from the bias loop (nb), w=0.5 l=2x20: wins only while the pg replica is off
xsource_deada source_up nb source_dead_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsource_deadb source_dead_1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* kick while either flag is low; both flags sit at the rails once settled, so no current flows
xnand_pa kick bias_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_pb kick source_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnand_na kick bias_up nand_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnand_nb nand_1 source_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinv_p kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n kickb kick vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* kick currents into the diodes nb, vb and ns, w=0.5 l=4x20 each (about 0.1 uA at 1.8 V); the
* diodes turn the injected current into gate voltages near the running ones, and a stronger kick
* overshoots into the slow relaxation of the bias loop
xkick_nba nb kickb kick_nb_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_nbb kick_nb_1 kickb kick_nb_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_nbc kick_nb_2 kickb kick_nb_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_nbd kick_nb_3 kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_vba vb kickb kick_vb_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_vbb kick_vb_1 kickb kick_vb_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_vbc kick_vb_2 kickb kick_vb_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_vbd kick_vb_3 kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_nsa ns kickb kick_ns_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_nsb kick_ns_1 kickb kick_ns_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_nsc kick_ns_2 kickb kick_ns_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_nsd kick_ns_3 kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, estimated; removed once drawn
cw_bias_up bias_up vss 5f
cw_source_up source_up vss 5f
cw_kick kick vss 5f
cw_kickb kickb vss 10f
.ends virna_startup
