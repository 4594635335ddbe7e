* Glitch generator gate pulse

* KLU gave the figures of Sparse to four digits at typ in about half the time, and at
* slow_cold it stops a failing operating point in seconds (a signoff sim run at typ and a
* scratch operating-point deck at slow_cold, 2026-12-24)
.option method=gear reltol=1e-4 klu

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
.param bit0=0 bit1=0 bit2=0 rail_ready=1
vwtrim0 wtrim0 0 {vdd*bit0}
vwtrim1 wtrim1 0 {vdd*bit1}
vwtrim2 wtrim2 0 {vdd*bit2}

* ready from ring_supply, held high except in the last run
vready ready 0 {vdd*rail_ready}

xdut trig wtrim0 wtrim1 wtrim2 ready gate vring_glitch vdd 0 glitch_gen

* Pulse core load
vftrim0 ftrim0 0 0
vftrim1 ftrim1 0 0
vftrim2 ftrim2 0 0
xcore gate ftrim0 ftrim1 ftrim2 drain vring vdd_load 0 pulse_core
rdrain vdd_load drain 50

.control
set failed = no
let widths = vector(8)
let rises = vector(8)
let falls = vector(8)
let plate_low = vector(8)
let plate_high = vector(8)
let energies = vector(8)
let idle_lows = vector(8)
let idle_highs = vector(8)
let gate_levels = 0*vector(9)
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
let gate_levels[8] = v(gate)
let gate_op = v(gate)
echo "gate at the operating point $&gate_op V, trigger low, code 0"
if gate_op > $low
  echo "gate not low at the operating point, transient checks skipped"
  set idle_high = yes
end

foreach code 0 1 2 3 4 5 6 7
  if $idle_high eq yes
    break
  end

  * Set the trim bits
  let code_value = $code
  let code_bit2 = floor(code_value/4)
  let code_bit1 = floor(code_value/2) - 2*code_bit2
  let code_bit0 = code_value - 2*floor(code_value/2)
  set code_bit0 = "$&code_bit0"
  set code_bit1 = "$&code_bit1"
  set code_bit2 = "$&code_bit2"
  alterparam bit0=$code_bit0
  alterparam bit1=$code_bit1
  alterparam bit2=$code_bit2
  reset
  echo "running code $code, bits $code_bit2 $code_bit1 $code_bit0"
  save v(gate) v(xdut.plate0) v(xdut.plate1) v(xdut.plate2) i(vdd) i(vring_glitch)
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
  * Every off plate swings between the rails of the chain, 0 V and vring.
  let off_low = 9
  let off_high = -9
  foreach plate 0 1 2
    let plate_min = -9
    let plate_max = -9
    meas tran plate_min min v(xdut.plate$plate) from=0.5n to=100n
    meas tran plate_max max v(xdut.plate$plate) from=0.5n to=100n
    let plate_bit = floor($code/2^$plate) - 2*floor($code/2^($plate + 1))
    if plate_bit = 0
      if (plate_min < -0.1) or (plate_max > $rail + 0.1)
        echo "FAIL code $code plate$plate off but leaves the rails"
        set failed = yes
      end
      let off_low = min(off_low, plate_min)
      let off_high = max(off_high, plate_max)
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
  let plate_low[$code] = off_low
  let plate_high[$code] = off_high
end

* Trigger with ready low
* Two trigger edges while ring_supply holds ready low must leave the gate low.
let gate_not_ready_v = 9
if $idle_high eq no
  alterparam bit0=0
  alterparam bit1=0
  alterparam bit2=0
  alterparam rail_ready=0
  reset
  echo "running code 0 with ready low"
  save v(gate)
  tran 1p 70n 0 100p
  meas tran gate_not_ready_v max v(gate) from=0.5n to=70n
  print gate_not_ready_v
end

* Print the figures
let gate_idle_v = vecmax(gate_levels)
print gate_idle_v
if $idle_high eq no
  let width_code0_ns = widths[0]
  let width_code1_ns = widths[1]
  let width_code2_ns = widths[2]
  let width_code3_ns = widths[3]
  let width_code4_ns = widths[4]
  let width_code5_ns = widths[5]
  let width_code6_ns = widths[6]
  let width_code7_ns = widths[7]
  let rise_ps = vecmax(rises)
  let fall_ps = vecmax(falls)
  let off_plate_min_v = vecmin(plate_low[0,6])
  let off_plate_max_v = vecmax(plate_high[0,6])
  let energy_code7_pj = energies[7]
  let glitch_idle_low_ua = vecmax(idle_lows)
  let glitch_idle_high_ua = vecmax(idle_highs)
  print width_code0_ns width_code1_ns width_code2_ns width_code3_ns
  print width_code4_ns width_code5_ns width_code6_ns width_code7_ns
  print rise_ps fall_ps off_plate_min_v off_plate_max_v energy_code7_pj
  print glitch_idle_low_ua glitch_idle_high_ua
end
if $failed eq yes
  echo "glitch_gen bench failed, see the lines above"
  quit 1
end
.endc
