* Agrip idle supply current

.include ../cells/agrip.spice

* Supply ramp and trim pins
vdd vdd 0 pwl(0 0 1n {vdd})
vwtrim0 wtrim0 0 dc 0
vwtrim1 wtrim1 0 dc 0
vftrim0 ftrim0 0 dc 0
vftrim1 ftrim1 0 dc 0
vftrim2 ftrim2 0 dc 0

* Trigger through 50 ohm, low until one edge at 60 ns, then held high
vtrig trigger_source 0 pwl(0 0 60n 0 60.05n {vdd})
rtrig trigger_source trig 50

* Device and pad load
xdut trig wtrim0 wtrim1 ftrim0 ftrim1 ftrim2 rfout vdd 0 agrip
rload rfout 0 50
cpad rfout 0 100f

.control
save i(vdd) v(vdd)
tran 10p 120n 0 20p

* Idle with the trigger low, then high after its burst
meas tran current_low avg i(vdd) from=50n to=60n
meas tran current_high avg i(vdd) from=110n to=120n
let idle_ua = -current_low*1e6
print idle_ua
let idle_ua = -current_high*1e6
print idle_ua
.endc

.end
