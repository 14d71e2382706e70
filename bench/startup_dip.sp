VIRNA start-up testbench, supply dip
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

* power-up, then 0.8 V from 400 us to 450 us with 1 us edges
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd} 400u {vdd} 401u 0.8 450u 0.8 451u {vdd})

.options method=gear

.control
set wr_vecnames
set wr_singlescale
tran 0.5u 1.661m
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
