* Agrip pulse generator

.subckt agrip trig wtrim0 wtrim1 ftrim0 ftrim1 ftrim2 rfout vdd vss
xglitch trig wtrim0 wtrim1 gate vdd vss glitch_gen
xcore gate ftrim0 ftrim1 ftrim2 drain vdd vss pulse_core
xfilter drain rfout vdd vss shaping_filter
.ends agrip
