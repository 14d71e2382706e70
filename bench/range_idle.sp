VIRNA idle range leakage testbench
.include $ROOT/spice/virna.spice

vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rgrid sup vdd 20
xdut vdd 0 trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna

* mid trim in the 20 nA range
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 sup 1k
rrange range 0 1k

vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

.options method=gear

* drain current of the lowest segment of each idle range stack (two a sink, three on the diode) and
* of the open switches on ng and pg; each device's current counts by its size, because a switch that
* conducts in reverse reads negative
.control
set wr_vecnames
set wr_singlescale
save @m.xdut.xmirror.xsr0a_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xsr0b_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xsr1a_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xsr1b_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xsr2a_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xsr2b_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xsr3a_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xsr3b_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xdra_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xdrb_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xdrc_4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xnj.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xpjn.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xmirror.xpjp.msky130_fd_pr__pfet_01v8[id]
tran 1u 1m
let leak0 = abs(@m.xdut.xmirror.xsr0a_4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmirror.xsr0b_4.msky130_fd_pr__nfet_01v8[id])
let leak1 = abs(@m.xdut.xmirror.xsr1a_4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmirror.xsr1b_4.msky130_fd_pr__nfet_01v8[id])
let leak2 = abs(@m.xdut.xmirror.xsr2a_4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmirror.xsr2b_4.msky130_fd_pr__nfet_01v8[id])
let leak3 = abs(@m.xdut.xmirror.xsr3a_4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmirror.xsr3b_4.msky130_fd_pr__nfet_01v8[id])
let leakd = abs(@m.xdut.xmirror.xdra_4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmirror.xdrb_4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmirror.xdrc_4.msky130_fd_pr__nfet_01v8[id])
let leakn = leakd + abs(@m.xdut.xmirror.xnj.msky130_fd_pr__nfet_01v8[id])
let leakp = abs(@m.xdut.xmirror.xpjn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xmirror.xpjp.msky130_fd_pr__pfet_01v8[id])
wrdata range_idle.txt leak0 leak1 leak2 leak3 leakn leakp
.endc
.end
