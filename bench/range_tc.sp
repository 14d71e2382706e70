VIRNA 100 nA range temperature coefficient testbench
.include $ROOT/spice/virna.spice

vsup sup 0 dc {vdd}
rgrid sup vdd 20
xdut vdd 0 trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna

rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 sup 1k
rrange range sup 1k

vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

* the operating point is steered onto the running state, because from zero it once settled with
* the start-up half on; each sweep point gets more Newton steps than the default 50, because with
* gmin stepping in their place one point settled in a false state with the sinks reversed
.nodeset v(xdut.vb)=0.8 v(xdut.nb)=0.35 v(xdut.ns)=0.5 v(xdut.pb)={vdd-1.23} v(xdut.pc)={vdd-1.43}
+ v(xdut.pg)={vdd-0.9}
.options itl2=200

.control
set wr_vecnames
set wr_singlescale
dc temp 0 70 10
let i0 = -i(vs0)
let i1 = -i(vs1)
let i2 = -i(vs2)
let i3 = -i(vs3)
wrdata tc.txt i0 i1 i2 i3
.endc
.end
