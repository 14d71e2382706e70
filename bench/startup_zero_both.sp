VIRNA start-up testbench, both loops forced off
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

vsup sup 0 dc {vdd}

* both loops held in their zero states, with every start-up flag at its running level; vp is named
* as in the extraction of virna_core, which flattens xsource.vp to xsource_vp
.ic v(xdut.pb)={vdd} v(xdut.pc)={vdd} v(xdut.nb)=0 v(xdut.vb)=0
+ v(xdut.pg)={vdd} v(xdut.ns)=0 v(xdut.xcore.xsource_vp)=0
+ v(xdut.xstartup.bias_up)={vdd} v(xdut.xstartup.source_up)={vdd}
.csparam stop=1.21m
.include $ROOT/bench/startup_run.spice
.end
