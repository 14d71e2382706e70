* run of the start-up benches: the flag inverter's transfer, then the transient up to stop, which each
* deck sets with .csparam, recording the sinks, the meters, the supply and the inner nodes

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
let supply = v(sup)
let pc = v(xdut.pc)
let pb = v(xdut.pb)
let pg = v(xdut.pg)
let vb = v(xdut.vb)
let nb = v(xdut.nb)
let ng = v(xdut.ng)
let ns = v(xdut.ns)
let ncas = v(xdut.ncas)
let bias_up = v(xdut.xstartup.bias_up)
let source_up = v(xdut.xstartup.source_up)
wrdata startup.txt i0 i1 i2 i3 istartup ireplica supply pc pb pg vb nb ns ng ncas bias_up source_up
.endc
