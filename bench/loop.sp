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

* ac test currents into the slow node of each loop
ivb 0 xdut.vb dc 0 ac 1
ins 0 xdut.ns dc 0 ac 0

* loop breakers: a large capacitor holds the mirror gate of each loop at ac
cbias xdut.pb vdd 1e-18
csource xdut.pg vdd 1e-18

.control
set wr_vecnames
set wr_singlescale
op
ac dec 20 0.01 10meg
let z = mag(v(xdut.vb))
wrdata loop_vb_closed.txt z
alter cbias c=1
ac dec 20 0.01 10meg
let z = mag(v(xdut.vb))
wrdata loop_vb_open.txt z
alter cbias c=1e-18
alter @ivb[acmag]=0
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
