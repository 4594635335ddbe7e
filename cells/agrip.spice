* Agrip pulse generator

.subckt agrip trig wtrim0 wtrim1 ftrim0 ftrim1 ftrim2 rfout vdd vss
xglitch trig wtrim0 wtrim1 gate vring vdd vss glitch_gen
xsupply vring vdd vss ring_supply
xcore gate ftrim0 ftrim1 ftrim2 drain vring vdd vss pulse_core
xfilter drain rfout vdd vss shaping_filter
.ends agrip
