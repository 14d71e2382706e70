* two blocks that both hold a device named mp5

.subckt one vdd vss a
xmp5 a a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends one

.subckt two vdd vss b
xmp5 b b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends two
