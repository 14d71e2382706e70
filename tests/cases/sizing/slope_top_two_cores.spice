* top cell with two cores for the tests of sizing.slope

.include circuit_small.spice

.subckt virna_core vdd vss out bias
xsmall vdd vss out bias small
.ends virna_core

* the filter's capacitor is a kit cell that the core reader would refuse
.subckt filter vdd vss out
xc out vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends filter

.subckt virna vdd vss trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3
xcore vdd vss isink0 bias virna_core
xcore2 vdd vss isink1 bias virna_core
.ends virna
