VIRNA ng time constant testbench
.include $ROOT/spice/virna.spice

vsup sup 0 dc {vdd}
rgrid sup vdd 20
xdut vdd 0 trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna

* mid trim; the range drive starts low and is moved high for the second run
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 sup 1k
vrange drive 0 dc 0
rrange range drive 1k

vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

* ac test current into ng
ing 0 xdut.ng dc 0 ac 1

* the operating point is steered onto the running state, because from zero the 100 nA one once
* settled with the start-up half on and ng nearly off
.nodeset v(xdut.vb)=0.8 v(xdut.nb)=0.35 v(xdut.ns)=0.5 v(xdut.pb)={vdd-1.23} v(xdut.pc)={vdd-1.43}
+ v(xdut.pg)={vdd-0.9}

.control
set wr_vecnames
set wr_singlescale
let high = @vsup[dc]
op
let isink = -i(vs0)
ac dec 20 0.1 10meg
let z = mag(v(xdut.ng))
let idc = 0 * z + op1.isink
wrdata range_ng_20.txt z idc

alter vrange dc = $&high
op
let isink = -i(vs0)
ac dec 20 0.1 10meg
let z = mag(v(xdut.ng))
let idc = 0 * z + op2.isink
wrdata range_ng_100.txt z idc
.endc
.end
