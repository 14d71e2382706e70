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

* flag inverter transfer in steps of 2 % of vdd
* the circuit and its bench sources are set to zero for the sweep, because powered, each step's
* operating point fell back to a transient op and the sweep took minutes; reset restores them
alter vsup dc=0
alter vs0 dc=0
alter vs1 dc=0
alter vs2 dc=0
alter vs3 dc=0
alter vreplica dc=0
dc vflag_level 0 1 20m
wrdata flag_inverter.txt flag_in flag_out
reset

tran 0.5u $&stop
let i0 = -i(vs0)
let i1 = -i(vs1)
let i2 = -i(vs2)
let i3 = -i(vs3)
let istartup = i(vstartup)
let ireplica = i(vreplica)
let pc = v(xdut.pc)
let pb = v(xdut.pb)
let pg = v(xdut.pg)
let vb = v(xdut.vb)
let nb = v(xdut.nb)
let ng = v(xdut.ng)
let bias_up = v(xdut.xstartup.bias_up)
let source_up = v(xdut.xstartup.source_up)
wrdata startup.txt i0 i1 i2 i3 istartup ireplica pc pb pg vb nb ng bias_up source_up
.endc
.end
