VIRNA output noise testbench
.include $ROOT/spice/virna.spice

vsup sup 0 dc {vdd} ac 1
rgrid sup vdd 20
xdut vdd 0 trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna

rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 sup 1k
rrange range 0 1k

vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

* noiseless sense of the isink0 current, 1 V per nA
hsense sense 0 vs0 1e9

.control
set wr_vecnames
op
let idc = -i(vs0)
noise v(sense) vsup dec 20 1 10k
setplot noise2
let inoise_total = onoise_total / 1e9
let idc = op1.idc
wrdata noise.txt inoise_total idc
.endc
.end
