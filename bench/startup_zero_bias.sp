VIRNA start-up testbench, bias loop forced off
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

vsup sup 0 dc {vdd}

* bias loop held in its zero state by the operating point, with every start-up flag at its running
* level, as after a loop that died while its flags said it ran
.ic v(xdut.pb)={vdd} v(xdut.pc)={vdd} v(xdut.nb)=0 v(xdut.vb)=0
+ v(xdut.xstartup.bias_up)={vdd} v(xdut.xstartup.source_up)={vdd}
.csparam stop=1.21m
.include $ROOT/bench/startup_run.spice
.end
