* Ring start-up from the footer gate

.include ../cells/shaping_filter.spice

* Supply and trim pins at code 0
vdd vdd 0 dc {vdd}
vftrim0 ftrim0 0 dc 0
vftrim1 ftrim1 0 dc 0
vftrim2 ftrim2 0 dc 0

* Gate source through 50 ohm, a conditioning pulse and then 3 ns on 50 ns later
vgate gate_source 0 pwl(0 0 1n 0 1.05n {vdd} 1.5n {vdd} 1.55n 0 51n 0 51.05n {vdd} 54n {vdd} 54.05n 0)
rgate gate_source gate_in 50

* Two-inverter gate driver, the last glitch_gen stages
xdrive1p gate_mid gate_in vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14
xdrive1n gate_mid gate_in 0 0 sg13_lv_nmos w=24u l=0.13u ng=12
xdrive2p gate gate_mid vdd vdd sg13_lv_pmos w=110u l=0.13u ng=55
xdrive2n gate gate_mid 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xwire gate 0 cparasitic c=10f

* Core, filter and pad load
xdut gate ftrim0 ftrim1 ftrim2 drain vdd 0 pulse_core
xfilter drain rfout vdd 0 shaping_filter
rload rfout 0 50
cpad rfout 0 100f

.control
save v(gate) v(xdut.xring.n1) v(xdut.xring.n2) v(xdut.n3)
tran 1p 54.2n 0 2p
set wr_vecnames
wrdata startup.txt v(gate) v(xdut.xring.n1) v(xdut.xring.n2) v(xdut.n3)
.endc

.end
