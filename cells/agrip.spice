* Agrip pulse generator

.subckt agrip trig wtrim0 wtrim1 wtrim2 ftrim0 ftrim1 ftrim2 rtrim0 rtrim1 rtrim2 rfout vdd vss
xglitch trig wtrim0 wtrim1 wtrim2 ready gate vring vdd vss glitch_gen
xsupply rtrim0 rtrim1 rtrim2 ready vring vdd vss ring_supply
xcore gate ftrim0 ftrim1 ftrim2 drain vring vdd vss pulse_core
xfilter drain rfout vdd vss shaping_filter
.ends agrip
