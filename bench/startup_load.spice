* supply grid, start-up meter, trim at mid code, the 20 nA range and quiet sink sources of the start-up benches

rgrid sup vdd 20
vstartup vdd vdd_startup dc 0
xdut vdd 0 vdd_startup trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna_metered

rt0 trim0 0 1k
rt1 trim1 0 1k
rt2 trim2 0 1k
rt3 trim3 sup 1k
rrange range 0 1k

vs0 isink0 0 dc 0.4
vs1 isink1 0 dc 0.4
vs2 isink2 0 dc {vdd-0.4}
vs3 isink3 0 dc {vdd-0.4}

* loop replica: one pfet finger on pb into a quiet source, which adds about 3 % to the gate load of pb
xreplica replica xdut.pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
vreplica replica 0 dc 0.6
