VIRNA start-up testbench, source loop forced off
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

vsup sup 0 dc {vdd}

* source loop held in its zero state while the bias loop runs, with every start-up flag at its
* running level; vp is named as in the extraction of virna_core, which flattens xsource.vp to xsource_vp
.ic v(xdut.pg)={vdd} v(xdut.ns)=0 v(xdut.xcore.xsource_vp)=0
+ v(xdut.xstartup.bias_up)={vdd} v(xdut.xstartup.source_up)={vdd}
.csparam stop=1.21m
.include $ROOT/bench/startup_run.spice
.end
