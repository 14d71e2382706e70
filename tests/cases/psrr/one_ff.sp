bare 1 fF sink load under the psrr stimulus
* 50 mV of 1 MHz ripple behind the 20 ohm grid; a 1 fF load couples the rippling rail to
* a sink pin held from a quiet source, which must carry 2 pi f C V = 0.314 nA of ripple
vsup sup ripple dc 1.8
vripple ripple 0 dc 0 sin(0 0.05 1meg 5u)
rgrid sup vdd 20
rload vdd 0 1meg
cpin vdd isink0 1f
vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc 1.4
vs3 isink3 0 dc 1.4
r1 isink1 0 1g
r2 isink2 0 1g
r3 isink3 0 1g
.control
set wr_vecnames
set wr_singlescale
tran 10n 30u 0 10n
let i0 = -i(vs0)
let i1 = -i(vs1) + 1e-9
let i2 = -i(vs2) + 1e-9
let i3 = -i(vs3) + 1e-9
wrdata psrr.txt i0 i1 i2 i3
.endc
.end
