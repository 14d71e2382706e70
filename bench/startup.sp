VIRNA start-up testbench
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

* 10 us supply ramp behind the 20 ohm grid
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})

.csparam stop=1.21m
.include $ROOT/bench/startup_run.spice
.end
