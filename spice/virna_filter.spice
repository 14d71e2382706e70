* virna_filter: supply rejection on the output gate lines, outside the bias loop

.subckt virna_filter vdd vss pg ng

* 0.8 pF holds the mirror's V_SG against supply ripple on top of its own gate capacitance
xcp pg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* 3.2 pF against the DAC drains' junctions to the well: keeps ng ripple near 0.1 mV for
* 50 mV at 1 MHz; the diode settles it with a time constant near 10 us
xcn ng vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends virna_filter
