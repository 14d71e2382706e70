* run at ss, 1.6 V, 0 C, res low, cap low
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.temp 0
.param vdd=1.6
.param ramp=0.01
.include cells.spice
.param ramp=10u
.param vdd=1.6
.param ramp=0.01
.end
