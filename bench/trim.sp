VIRNA trim search testbench
.include $ROOT/spice/virna.spice

.param first=1.5m step=200u edge=100n

vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rgrid sup vdd 20
xdut vdd 0 trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna

* codes 0 to 15, one per step from the end of the power-up; code k reads at the end of its step
vt0 drive0 0 pulse(0 {vdd} {first+step} {edge} {edge} {step-edge} {2*step})
vt1 drive1 0 pulse(0 {vdd} {first+2*step} {edge} {edge} {2*step-edge} {4*step})
vt2 drive2 0 pulse(0 {vdd} {first+4*step} {edge} {edge} {4*step-edge} {8*step})
vt3 drive3 0 pulse(0 {vdd} {first+8*step} {edge} {edge} {8*step-edge} {16*step})
rt0 trim0 drive0 1k
rt1 trim1 drive1 1k
rt2 trim2 drive2 1k
rt3 trim3 drive3 1k
rrange range 0 1k

vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

.options method=gear

.control
set wr_vecnames
set wr_singlescale
tran 1u 4.7m
let i0 = -i(vs0)
let i1 = -i(vs1)
let i2 = -i(vs2)
let i3 = -i(vs3)
wrdata trim.txt i0 i1 i2 i3
.endc
.end
