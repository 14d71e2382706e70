VIRNA start-up testbench
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

* 10 us supply ramp behind the 20 ohm grid
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})

.options method=gear

.control
set wr_vecnames
set wr_singlescale
tran 0.5u 1.21m
let i0 = -i(vs0)
let i1 = -i(vs1)
let i2 = -i(vs2)
let i3 = -i(vs3)
let istartup = i(vstartup)
let ireplica = i(vreplica)
let kickb = v(xdut.xstartup.bias_kickb)
wrdata startup.txt i0 i1 i2 i3 istartup ireplica kickb
.endc
.end
