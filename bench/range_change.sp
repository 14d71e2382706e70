VIRNA range change testbench
.include $ROOT/spice/virna.spice

* 10 us supply ramp behind the 20 ohm grid
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rgrid sup vdd 20
xdut vdd 0 trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna

* mid trim, k = 8; the second run drives trim3 low for code 0
vtrim drive 0 dc {vdd}
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 drive 1k

* 20 to 100 nA at 700 us and back at 1.2 ms, 1 us edges through the host's drive
vrange step 0 dc 0 pwl(0 0 700u 0 701u {vdd} 1200u {vdd} 1201u 0)
rrange range step 1k

vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

.options method=gear

.control
set wr_vecnames
set wr_singlescale
tran 0.5u 1.7m
let i0 = -i(vs0)
let i1 = -i(vs1)
let i2 = -i(vs2)
let i3 = -i(vs3)
wrdata range_change_mid.txt i0 i1 i2 i3

alter vtrim dc = 0
tran 0.5u 1.7m
let i0 = -i(vs0)
let i1 = -i(vs1)
let i2 = -i(vs2)
let i3 = -i(vs3)
wrdata range_change_zero.txt i0 i1 i2 i3
.endc
.end
