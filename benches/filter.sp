* Shaping filter DC path and coupling branch

* Supply ramp into a loaded filter
vsupply supply 0 pwl(0 0 1n {vdd})
xdc drain_dc rfout_dc supply 0 shaping_filter
xdrain drain_dc 0 cparasitic c=20f
rload rfout_dc 0 50
cpad rfout_dc 0 100f

* Coupling branch alone, output held at 0 V
vhold supply_ac 0 dc {vdd}
vin drain_ac 0 dc {vdd} ac 1
xac drain_ac rfout_ac supply_ac 0 shaping_filter
vout rfout_ac 0 dc 0

.control
tran 10p 20n
meas tran supply_current avg i(vsupply) from=15n to=20n
let filter_dc_ua = abs(supply_current)*1e6
print filter_dc_ua

ac dec 400 0.3g 15g
let coupling = mag(i(vout))
let slope = deriv(coupling)
meas ac series_hz when slope=0 fall=1 from=0.5g to=4.5g
meas ac zero_hz when slope=0 rise=1 from=3.5g to=7.5g
let series_resonance_ghz = series_hz/1e9
let zero_ghz = zero_hz/1e9
print series_resonance_ghz zero_ghz
.endc

.end
