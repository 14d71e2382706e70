* virna with the start-up block on a supply pin of its own, so that its current can be read

.subckt virna_metered vdd vss vdd_startup trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3
xcore vdd vss pb pc pg nb ns vb virna_core
xstartup vdd_startup vss pb pc pg nb ns vb virna_startup
xmirror vdd vss pg pc ng ncas trim0 trim1 trim2 trim3 range isink0 isink1 isink2 isink3 virna_mirror
xfilter vdd vss pg ng virna_filter
.ends virna_metered
