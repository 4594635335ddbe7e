* Agrip idle supply current

.include ../cells/agrip.spice

* Supply ramp and trim pins
* ring_supply starts within about 7 us of the ramp, so idle is read from 28 us on.
vdd vdd 0 pwl(0 0 1u {vdd})
vwtrim0 wtrim0 0 dc 0
vwtrim1 wtrim1 0 dc 0
vwtrim2 wtrim2 0 dc 0
vftrim0 ftrim0 0 dc 0
vftrim1 ftrim1 0 dc 0
vftrim2 ftrim2 0 dc 0

* Rail code 7, the highest vring, which draws the most leakage from the core
vrtrim0 rtrim0 0 pwl(0 0 1u {vdd})
vrtrim1 rtrim1 0 pwl(0 0 1u {vdd})
vrtrim2 rtrim2 0 pwl(0 0 1u {vdd})

* Trigger through 50 ohm, low until one edge at 30 us, then held high
vtrig trigger_source 0 pwl(0 0 30u 0 30.00005u {vdd})
rtrig trigger_source trig 50

* Device and pad load
xdut trig wtrim0 wtrim1 wtrim2 ftrim0 ftrim1 ftrim2 rtrim0 rtrim1 rtrim2 rfout vdd 0 agrip
rload rfout 0 50
cpad rfout 0 100f

.control
save i(vdd) v(vdd) v(xdut.vring)
tran 1n 40u 0 20n

* Idle with the trigger low, then high after its burst
meas tran current_low avg i(vdd) from=28u to=30u
meas tran current_high avg i(vdd) from=38u to=40u
meas tran vring_low avg v(xdut.vring) from=28u to=30u
let idle_ua = -current_low*1e6
print idle_ua
let idle_ua = -current_high*1e6
print idle_ua
let vring_idle_v = vring_low
print vring_idle_v
.endc

.end
