VIRNA function testbench
.include $ROOT/spice/virna.spice

* supply with a 10 us ramp behind the 20 ohm grid
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rgrid sup vdd 20
xdut vdd 0 trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna

* mid trim, k = 8, in the 20 nA range, from the rails through the host's drive
rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 sup 1k
rrange range 0 1k

* quiet sink sources referred to vss
vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

.options method=gear

.control
set wr_vecnames
set wr_singlescale
let low = @vs0[dc]
let high = @vs2[dc]

tran 1u 2m
let i0 = -i(vs0)
let i1 = -i(vs1)
let i2 = -i(vs2)
let i3 = -i(vs3)
wrdata function_a.txt i0 i1 i2 i3

* second run with the compliance ends swapped
alter vs0 dc = $&high
alter vs1 dc = $&high
alter vs2 dc = $&low
alter vs3 dc = $&low
tran 1u 2m
let i0 = -i(vs0)
let i1 = -i(vs1)
let i2 = -i(vs2)
let i3 = -i(vs3)
wrdata function_b.txt i0 i1 i2 i3
.endc
.end
