* virna_core: the bias and source subcircuits that hold every device of equation (7)

.include virna_bias.spice
.include virna_source.spice

.subckt virna_core vdd vss pb pc pg nb ns vb
xbias vdd vss vb pb pc nb virna_bias
xsource vdd vss vb pc pg ns virna_source
.ends virna_core
