VIRNA supply rejection testbench
.include $ROOT/spice/virna.spice

* 50 mV of 1 MHz ripple behind the 20 ohm grid, from 5 us after the operating point; the
* transient starts from the running state, because a power-up at the 10 ns step this needs
* would take minutes
vsup sup ripple dc {vdd}
vripple ripple 0 dc 0 sin(0 0.05 1meg 5u)
rgrid sup vdd 20
xdut vdd 0 trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna

rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 sup 1k
rrange range 0 1k

* the sink sources never carry the ripple
vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

.options method=gear

.control
set wr_vecnames
set wr_singlescale
tran 10n 35u 0 10n
let i0 = -i(vs0)
let i1 = -i(vs1)
let i2 = -i(vs2)
let i3 = -i(vs3)
let bias_up = v(xdut.xstartup.bias_up)
let source_up = v(xdut.xstartup.source_up)
wrdata psrr.txt i0 i1 i2 i3 bias_up source_up
.endc
.end
