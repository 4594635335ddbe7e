* Shaping filter DC supply current

* Supply ramp into a loaded filter
vsupply supply 0 pwl(0 0 1n {vdd})
xdc drain rfout supply 0 shaping_filter
xdrain drain 0 cparasitic c=130f
rload rfout 0 50
cpad rfout 0 100f

.control
tran 10p 20n
meas tran supply_current avg i(vsupply) from=15n to=20n
let filter_dc_ua = abs(supply_current)*1e6
print filter_dc_ua
.endc

.end
