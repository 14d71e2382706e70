* run at tt, 1.8 V, 27 C
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.temp 27
.param vdd=1.8
.include cells.spice
.param vdd=1.8
.end
