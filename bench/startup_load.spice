* supply grid, start-up meter, trim at mid code, the 20 nA range and quiet sink sources of the start-up benches

rgrid sup vdd 20
vstartup vdd vdd_startup dc 0
xdut vdd 0 vdd_startup trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna_metered

rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 sup 1k
rrange range 0 1k

vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

* loop replica, one MP4 stack into a quiet source
* its gate follows pb through a bench buffer, so the bench puts no load on pb; the bare pfet once hung
* on pb added to its gate load and slowed the loop it was meant to watch
ereplica replica_g 0 xdut.pb 0 1
xreplica_a replica_d replica_g replica_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_b replica_1 replica_g replica_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_c replica_2 replica_g replica_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_d replica_3 replica_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
vreplica replica_d 0 dc 0.6

* copy of the flag inverter on a supply of its own, swept before the transient for its threshold; its
* input is a fraction of vdd set by vflag_level, so the sweep spans the rail at every corner
vflag_sup flag_sup 0 dc {vdd}
eflag_in flag_in 0 flag_level 0 {vdd}
vflag_level flag_level 0 dc 0
xflag_p flag_out flag_in flag_sup flag_sup sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_n flag_out flag_in 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
