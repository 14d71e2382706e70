VIRNA start-up testbench, slow supply ramp
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

* each corner sets its own ramp in place of this 10 us, and the run goes on 1.21 ms past its end
.param ramp=10u
.csparam stop={ramp+1.21m}

vsup sup 0 dc {vdd} pwl(0 0 {ramp} {vdd})

.options method=gear

.control
set wr_vecnames
set wr_singlescale
tran 0.5u $&stop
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
