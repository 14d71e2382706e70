VIRNA start-up testbench, slow supply ramp
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

* each corner sets its own ramp in place of this 10 us, and the run goes on 1.21 ms past its end
.param ramp=10u
.csparam stop={ramp+1.21m}

vsup sup 0 dc {vdd} pwl(0 0 {ramp} {vdd})

.include $ROOT/bench/startup_run.spice
.end
