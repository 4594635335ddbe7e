* Pulse core

.include ring_osc.spice
.include out_buffer.spice

.subckt pulse_core gate ftrim0 ftrim1 ftrim2 drain vdd vss
xring gate ftrim0 ftrim1 ftrim2 n3 vdd vss ring_osc
xbuffer n3 gate drain vdd vss out_buffer
xwireg gate vss cparasitic c=10f   ; gate net across the core
.ends pulse_core
