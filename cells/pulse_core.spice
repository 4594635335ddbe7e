* Pulse core

.include ring_osc.spice
.include out_buffer.spice

.subckt pulse_core gate ftrim0 ftrim1 ftrim2 drain vring vdd vss
xring gate ftrim0 ftrim1 ftrim2 n1 n2 n3 vring vdd vss ring_osc
xbuffer n1 n2 n3 gate drain vring vdd vss out_buffer
.ends pulse_core
