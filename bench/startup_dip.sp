VIRNA start-up testbench, supply dip
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

* power-up, then 0.8 V from 400 us to 450 us with 1 us edges
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd} 400u {vdd} 401u 0.8 450u 0.8 451u {vdd})

.csparam stop=1.661m
.include $ROOT/bench/startup_run.spice
.end
