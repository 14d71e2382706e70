VIRNA core temperature coefficient testbench
.include $ROOT/spice/virna_core.spice

vsup vdd 0 dc {vdd}
xdut vdd 0 pb pc pg nb ns vb virna_core

* one finger of the pg mirror, cascoded on pc, into a quiet 0.5 V
xfinger finger_c pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode out pc finger_c vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
vout out 0 dc 0.5

* the core has no start-up, so the operating point is steered onto the running state
.nodeset v(vb)=0.8 v(nb)=0.35 v(ns)=0.5 v(pb)={vdd-1.23} v(pc)={vdd-1.43} v(pg)={vdd-0.9}

.control
set wr_vecnames
set wr_singlescale
dc temp 0 70 5
let iout = i(vout)
wrdata core.txt iout
.endc
.end
