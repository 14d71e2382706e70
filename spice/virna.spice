* virna: 20 nA reference with four trimmed sinks and a 100 nA range

.include virna_core.spice
.include virna_startup.spice
.include virna_mirror.spice
.include virna_filter.spice

.subckt virna vdd vss trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3
xcore vdd vss pb pc pg nb ns vb virna_core
xstartup vdd vss pb pc pg nb ns vb virna_startup
xmirror vdd vss pg pc ng ncas trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna_mirror
xfilter vdd vss pg ng virna_filter
.ends virna
