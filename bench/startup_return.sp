VIRNA start-up testbench, supply back from 0 V
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

* power-up, then down to 0 V in 10 us from 400 us, off for off, and back with a 10 us ramp
* the record runs 1.221 ms past the return; a run may set its own off time
.param off=20u
.csparam stop={off+1.641m}
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd} 400u {vdd} 410u 0 {410u+off} 0 {420u+off} {vdd})

.include $ROOT/bench/startup_run.spice
.end
