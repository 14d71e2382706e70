VIRNA start-up testbench, source loop forced off
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

vsup sup 0 dc {vdd}

* source loop held in its zero state while the bias loop runs, with both start-up flags left high;
* vp is named as in the extraction of virna_core, which flattens xsource.vp to xsource_vp
.ic v(xdut.pg)={vdd} v(xdut.ns)=0 v(xdut.xcore.xsource_vp)=0
+ v(xdut.xstartup.bias_up)={vdd} v(xdut.xstartup.source_up)={vdd}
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
