VIRNA loop return ratio testbench
.include $ROOT/spice/virna.spice

vsup sup 0 dc {vdd}
rgrid sup vdd 20
xdut vdd 0 trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna

rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 sup 1k
rrange range 0 1k

vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

* ac test currents into the slow nodes
ivb 0 xdut.vb dc 0 ac 1
ipb 0 xdut.pb dc 0 ac 0
ipc 0 xdut.pc dc 0 ac 0
ins 0 xdut.ns dc 0 ac 0

* loop breakers: a large capacitor holds a node at ac
cbias xdut.pb vdd 1e-18
cvb xdut.vb 0 1e-18
csource xdut.pg vdd 1e-18

* I_B replica, one MP4 stack into a quiet source
* its gate follows pb through a bench buffer, so it adds no load to pb; hung on pb itself it added
* 0.8 pF to pb's 3.8 pF and slowed the loop from 71 to 81 us at tt
ereplica replica_g 0 xdut.pb 0 1
xreplica_a replica_d replica_g replica_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_b replica_1 replica_g replica_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_c replica_2 replica_g replica_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_d replica_3 replica_g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
vreplica replica_d 0 dc {vdd/2}

.control
set wr_vecnames
set wr_singlescale
op
let ib_dc = i(vreplica)
let i0_dc = i(vs0)
let i1_dc = i(vs1)
let i2_dc = i(vs2)
let i3_dc = i(vs3)

* bias loop closed
ac dec 20 0.01 10meg
let z = mag(v(xdut.vb))
wrdata loop_vb_closed.txt z
let one = real(frequency) * 0 + 1
let ib = real(i(vreplica))
let i0 = real(i(vs0))
let i1 = real(i(vs1))
let i2 = real(i(vs2))
let i3 = real(i(vs3))
let ib_dc = one * op1.ib_dc
let i0_dc = one * op1.i0_dc
let i1_dc = one * op1.i1_dc
let i2_dc = one * op1.i2_dc
let i3_dc = one * op1.i3_dc
wrdata loop_sinks.txt ib i0 i1 i2 i3 ib_dc i0_dc i1_dc i2_dc i3_dc

* vb with pb held
alter cbias c=1
ac dec 20 0.01 10meg
let z = mag(v(xdut.vb))
wrdata loop_vb_open.txt z

* pb with vb held
alter cbias c=1e-18
alter cvb c=1
alter @ivb[acmag]=0
alter @ipb[acmag]=1
ac dec 20 0.01 10meg
let z = mag(v(xdut.pb))
wrdata loop_pb_open.txt z

* pc with the loops running
alter cvb c=1e-18
alter @ipb[acmag]=0
alter @ipc[acmag]=1
ac dec 20 0.01 10meg
let z = mag(v(xdut.pc))
wrdata loop_pc_closed.txt z

* source loop
alter @ipc[acmag]=0
alter @ins[acmag]=1
ac dec 20 0.01 10meg
let z = mag(v(xdut.ns))
wrdata loop_ns_closed.txt z
alter csource c=1
ac dec 20 0.01 10meg
let z = mag(v(xdut.ns))
wrdata loop_ns_open.txt z
.endc
.end
