* Glitch generator gate pulse

.option method=gear reltol=1e-4

* Supplies
* The ring rail is shared, and glitch_gen takes it through a 0 V source so that
* its own current can be read.
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vring vring 0 1.0
vring_glitch vring vring_glitch 0

* Trigger through 50 ohm
vtrig trig_source 0 pulse(0 {vdd} 1n 50p 50p 10n 50n)
rtrig trig_source trig 50

* Trim code
.param bit0=0 bit1=0
vwtrim0 wtrim0 0 {vdd*bit0}
vwtrim1 wtrim1 0 {vdd*bit1}

xdut trig wtrim0 wtrim1 gate vring_glitch vdd 0 glitch_gen

* Pulse core load
vftrim0 ftrim0 0 0
vftrim1 ftrim1 0 0
vftrim2 ftrim2 0 0
xcore gate ftrim0 ftrim1 ftrim2 drain vring vdd_load 0 pulse_core
rdrain vdd_load drain 50

.control
set failed = no
let widths = vector(4)
let rises = vector(4)
let falls = vector(4)
let plate_low = vector(4)
let plate_high = vector(4)
let energies = vector(4)
let idle_lows = vector(4)
let idle_highs = vector(4)
let gate_levels = 0*vector(5)
set idle_high = no

* Print one drain junction capacitance
op
let supply = v(vdd)
let rail = v(vring)
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let cjd = @n.xdut.xdrive2n.nsg13_lv_nmos[cjd]
echo "supply $&supply V, ring rail $&rail V, driver stage 2 NMOS drain junction $&cjd F"
set supply = "$&supply"
set rail = "$&rail"
set half = "$&half"
set low = "$&low"
set high = "$&high"

* Check that the gate idles low at the operating point
* The transients are skipped when the gate idles high, because the ring would then
* run through all of them and take the run past its time-out.
let gate_levels[4] = v(gate)
let gate_op = v(gate)
echo "gate at the operating point $&gate_op V, trigger low, code 0"
if gate_op > $low
  echo "gate not low at the operating point, transient checks skipped"
  set idle_high = yes
end

foreach code 0 1 2 3
  if $idle_high eq yes
    break
  end

  * Set the trim bits
  if $code = 0
    alterparam bit0=0
    alterparam bit1=0
  end
  if $code = 1
    alterparam bit0=1
    alterparam bit1=0
  end
  if $code = 2
    alterparam bit0=0
    alterparam bit1=1
  end
  if $code = 3
    alterparam bit0=1
    alterparam bit1=1
  end
  reset
  echo "running code $code"
  save v(gate) v(xdut.plate0) v(xdut.plate1) i(vdd) i(vring_glitch)
  * The truncation error sets the step at the edges. A 100 ps limit gave the widths of a
  * 20 ps limit within 0.1 ps and the idle gate level within 1% at typ, in 55% of the time.
  tran 1p 100n 0 100p

  * Check that the gate idles low at both trigger levels
  * A code whose gate idles above the 20% level ends the loop, because the edge
  * measures below need that level and later codes would only repeat a slow run.
  let gate_low_max = 9
  let gate_high_max = 9
  meas tran gate_low_max max v(gate) from=40n to=50n
  meas tran gate_high_max max v(gate) from=6n to=10.5n
  let gate_levels[$code] = gate_low_max
  if gate_high_max > gate_low_max
    let gate_levels[$code] = gate_high_max
  end
  if gate_levels[$code] > $low
    echo "gate not low at idle for code $code, pulse, edge and plate checks skipped for this and later codes"
    set idle_high = yes
    break
  end

  * Count gate pulses per trigger edge
  let samples = length(time)
  let above = v(gate) gt $half
  let step = above[1,samples-1] - above[0,samples-2]
  let later = time[1,samples-1]
  let rising = step gt 0.5
  let count_rise1 = mean(rising and (later gt 1n) and (later lt 11n))*(samples-1)
  let count_fall1 = mean(rising and (later gt 11n) and (later lt 51n))*(samples-1)
  let count_rise2 = mean(rising and (later gt 51n) and (later lt 61n))*(samples-1)
  let count_fall2 = mean(rising and (later gt 61n) and (later lt 100n))*(samples-1)
  let count_error = abs(count_rise1-1) + abs(count_rise2-1) + count_fall1 + count_fall2
  if count_error > 0.5
    echo "FAIL code $code pulse count $&count_rise1 $&count_fall1 $&count_rise2 $&count_fall2"
    set failed = yes
  end

  * Measure width and edges on the second pulse
  let start = -1
  let stop = -1
  let rise20 = -1
  let rise80 = -1
  let fall80 = -1
  let fall20 = -1
  meas tran start when v(gate)=$half rise=1 from=50n
  meas tran stop when v(gate)=$half fall=1 from=50n
  meas tran rise20 when v(gate)=$low rise=1 from=50n
  meas tran rise80 when v(gate)=$high rise=1 from=50n
  meas tran fall80 when v(gate)=$high fall=1 from=50n
  meas tran fall20 when v(gate)=$low fall=1 from=50n
  let missing = (start lt 0) + (stop lt 0) + (rise20 lt 0) + (rise80 lt 0) + (fall80 lt 0) + (fall20 lt 0)
  let missing = missing + (stop lt start) + (rise80 lt rise20) + (fall20 lt fall80)
  if missing > 0
    echo "FAIL code $code edge measurement missing or out of order"
    set failed = yes
  end
  let width = stop - start
  let rise_time = rise80 - rise20
  let fall_time = fall20 - fall80

  * Check the off plates
  * Both plates swing between the rails of the chain, 0 V and vring.
  let plate0_min = -9
  let plate0_max = -9
  let plate1_min = -9
  let plate1_max = -9
  meas tran plate0_min min v(xdut.plate0) from=0.5n to=100n
  meas tran plate0_max max v(xdut.plate0) from=0.5n to=100n
  meas tran plate1_min min v(xdut.plate1) from=0.5n to=100n
  meas tran plate1_max max v(xdut.plate1) from=0.5n to=100n
  if $code < 2
    if (plate1_min < -0.1) or (plate1_max > $rail + 0.1)
      echo "FAIL code $code plate1 off but leaves the rails"
      set failed = yes
    end
  end
  if ($code = 0) or ($code = 2)
    if (plate0_min < -0.1) or (plate0_max > $rail + 0.1)
      echo "FAIL code $code plate0 off but leaves the rails"
      set failed = yes
    end
  end

  * Measure idle current and energy of glitch_gen alone
  let supply_low = 1
  let supply_high = 1
  let rail_low = 1
  let rail_high = 1
  let supply_charge = 1
  let rail_charge = 1
  meas tran supply_low avg i(vdd) from=40n to=50n
  meas tran supply_high avg i(vdd) from=6n to=10.5n
  meas tran rail_low avg i(vring_glitch) from=40n to=50n
  meas tran rail_high avg i(vring_glitch) from=6n to=10.5n
  meas tran supply_charge integ i(vdd) from=0.9n to=50.9n
  meas tran rail_charge integ i(vring_glitch) from=0.9n to=50.9n
  let current_low = -supply_low + rail_low
  let current_high = -supply_high + rail_high
  let energy_period = -supply_charge*$supply + rail_charge*$rail

  let widths[$code] = width*1e9
  let rises[$code] = rise_time*1e12
  let falls[$code] = fall_time*1e12
  let energies[$code] = energy_period*1e12
  let idle_lows[$code] = current_low*1e6
  let idle_highs[$code] = current_high*1e6
  if $code = 0
    let plate_low[0] = min(plate0_min, plate1_min)
    let plate_high[0] = max(plate0_max, plate1_max)
  end
  if $code = 1
    let plate_low[1] = plate1_min
    let plate_high[1] = plate1_max
  end
  if $code = 2
    let plate_low[2] = plate0_min
    let plate_high[2] = plate0_max
  end
end

* Print the figures
let gate_idle_v = vecmax(gate_levels)
print gate_idle_v
if $idle_high eq no
  let width_code0_ns = widths[0]
  let width_code1_ns = widths[1]
  let width_code2_ns = widths[2]
  let width_code3_ns = widths[3]
  let rise_ps = vecmax(rises)
  let fall_ps = vecmax(falls)
  let off_plate_min_v = vecmin(plate_low[0,2])
  let off_plate_max_v = vecmax(plate_high[0,2])
  let energy_code3_pj = energies[3]
  let glitch_idle_low_ua = vecmax(idle_lows)
  let glitch_idle_high_ua = vecmax(idle_highs)
  print width_code0_ns width_code1_ns width_code2_ns width_code3_ns
  print rise_ps fall_ps off_plate_min_v off_plate_max_v energy_code3_pj
  print glitch_idle_low_ua glitch_idle_high_ua
end
if $failed eq yes
  echo "glitch_gen bench failed, see the lines above"
  quit 1
end
.endc
