VIRNA start-up testbench, supply back from 0 V
.include $ROOT/spice/virna.spice
.include $ROOT/bench/metered.spice
.include $ROOT/bench/startup_load.spice

* power-up, then down to 0 V in fall from 400 us, off for off, and back with a 10 us ramp
* the record runs 1.221 ms past the return; a run may set its own fall and off time
.param fall=10u
.param off=20u
.csparam stop={fall+off+1.631m}
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd} 400u {vdd} {400u+fall} 0 {400u+fall+off} 0 {410u+fall+off} {vdd})

.include $ROOT/bench/startup_run.spice
.end
