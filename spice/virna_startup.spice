* virna_startup: starts the bias loop, then the source loop, each only while it carries no current

.subckt virna_startup vdd vss pb pc pg nb ns vb

* bias loop flag: high while the bias loop runs
* pull-up: a pb replica (w=1 l=2x20), off while the loop is dead and pb sits at vdd; a strong
* pull-up lets the flag rise within microseconds of pb falling, so the kick stops before the loop
* overshoots (l=6x20 released it 20 us late with vb at 1.05 V)
xbias_upa bias_up pb bias_up_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_upb bias_up_1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down gated by pb against vb: a dead loop gives V_GS = vdd and hundreds of nA, a running one
* pb - vb near 0 V at ff_hot and below it elsewhere, where the l=60 stack leaks under 0.1 nA; it needs no current from
* either loop, so it also finds a loop that died with the flag high
xbias_deada bias_up pb bias_dead_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_deadb bias_dead_1 pb bias_dead_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_deadc bias_dead_2 pb vb vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source loop flag: high while the source loop runs
* pull-up: a pg replica of three mirror fingers in series (about 0.3 nA), off while pg sits at vdd
xsource_upa source_up pg source_up_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_upb source_up_1 pg source_up_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_upc source_up_2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down from the bias loop (nb), w=0.5 l=2x20: wins only while the pg replica is off; it sets
* the settled current of this block, so it stays weak
xsource_deada source_up nb source_dead_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsource_deadb source_dead_1 nb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias flag capacitor, MIM w=2 l=2 (about 9 fF, 14 fF with the wire): the pb replica charges it,
* so the flag rises once the replica has delivered some 10 fC, within a microsecond on a loop that
* kept its charge and later on one that starts from nothing. Without it the flag rose 2 us after a
* return from 200 us at 0 V with the loop at 3 % of its current, which landed at 0.85 of it (213 us
* at tt); with 15 fF in its place the kick ran longer at ff_hot, and the ramp's start-up there took
* 196 us
xcflag bias_up vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* flag buffers; both flags sit at the rails once settled, so no current flows
xbias_inv_p bias_dn bias_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_inv_n bias_dn bias_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_buf_p bias_kickb bias_dn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_buf_n bias_kickb bias_dn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsource_inv_p source_dn source_up vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_inv_n source_dn source_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias kick into the diodes nb (w=0.5 l=2x20) and vb (w=0.5 l=4x20), only while the bias flag is low
* the source loop gets no kick of its own here: a kick into ns while the bias loop was still dead
* pulled pg low, and the DAC then drove the sinks to 30 times their current
xkick_nba nb bias_kickb kick_nb_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_nbb kick_nb_1 bias_kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_vba vb bias_kickb kick_vb_1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_vbb kick_vb_1 bias_kickb kick_vb_2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_vbc kick_vb_2 bias_kickb kick_vb_3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_vbd kick_vb_3 bias_kickb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* source kick: pulls pg down (w=0.5 l=4x20) while the source flag is low and the bias flag is high
* pg carries about 6 pF of mirror and DAC gates and the MIM, which M5 alone slewed in about 100 us
xkick_pga pg source_dn kick_pg_1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_pgb kick_pg_1 source_dn kick_pg_2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_pgc kick_pg_2 source_dn kick_pg_3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_pgd kick_pg_3 source_dn kick_pg_en vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkick_pgen kick_pg_en bias_up vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* supply-rise detector: a supply back from 0 V leaves pc near the supply with every pfet cascode off,
* while pb and pg keep enough charge for both flags to read their loops as running. The rise couples
* through about 0.24 pF of MIM into an lvt diode, some 40 nA during a 10 us ramp, and ten copies pull
* riseb down against a long pull-up. A ripple of tens of millivolts stays under the diode's threshold.
* At DC only leakage flows, so the detector adds no operating point
xcc vdd cpl sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* the diode, at the size of its copies so that each copy carries its current
xdio cpl cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cpl drain, a copy of m1 (w=2 l=20), so that the diode's tail lets go after the ramp
xsnk cpl nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
* restorer: brings cpl back from below vss after the supply's fall; minimum size, as it moves only the
* charge of cpl
xrst vss vss cpl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ten copies of the diode onto riseb
xrm1 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm2 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm3 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm4 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm5 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm6 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm7 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm8 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm9 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrm10 riseb cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* riseb pull-up, a 4x20 stack weak enough for the ten copies to pull riseb down during a ramp
xrua riseb vss riseb_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrub riseb_1 vss riseb_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xruc riseb_2 vss riseb_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrud riseb_3 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* rise flag, sized as the flag buffers
xri_p rise riseb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xri_n rise riseb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* while the supply rises, pc is pulled to vss (w=0.5 l=1 takes pc's 2 pF down within the ramp); the
* hold below keeps the bias flag low on a loop that lost its charge, so the bias kick fires and, once
* the flag rises after the ramp, the source kick
xpc_kick pc rise vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* the hold, one more copy of the rise diode: about 40 nA during a 10 us ramp, which outpulls the bias
* flag's pb replica on a dead loop, where pb sits at vdd, but not on a loop that kept its charge, so
* the bias kick stops on a running loop (a switch here kept the kick on to the end of the ramp and the
* loop came back at 1.5 times its current)
xrise_hold bias_up cpl vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, estimated; removed once drawn
cw_bias_up bias_up vss 5f
cw_source_up source_up vss 5f
cw_bias_kickb bias_kickb vss 10f
cw_source_dn source_dn vss 5f
cw_cpl cpl vss 10f
cw_riseb riseb vss 5f
cw_rise rise vss 5f
.ends virna_startup
