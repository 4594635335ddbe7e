* Ring supply levels, regulation, load bursts, start-up, ready and loop gain

.include ../cells/ring_supply.spice
.include ../cells/pulse_core.spice
.include ../cells/shaping_filter.spice

* Rail code
* The first transient steps the code from 0 to 7 on the supply under test, and the second
* runs at the code chosen from it (sweep = 0 and the bits below).
.param sweep = 1
.param bit0 = 0
.param bit1 = 0
.param bit2 = 0
vsweep0 sweep0 0 pwl(0 0 12u 0 12.001u 1 16u 1 16.001u 0 20u 0 20.001u 1 24u 1 24.001u 0 28u 0 28.001u 1 32u 1 32.001u 0 36u 0 36.001u 1)
vsweep1 sweep1 0 pwl(0 0 16u 0 16.001u 1 24u 1 24.001u 0 32u 0 32.001u 1)
vsweep2 sweep2 0 pwl(0 0 24u 0 24.001u 1)
brtrim0 rtrim0 0 v = v(vdd_supply)*(sweep*v(sweep0) + (1 - sweep)*bit0)
brtrim1 rtrim1 0 v = v(vdd_supply)*(sweep*v(sweep1) + (1 - sweep)*bit1)
brtrim2 rtrim2 0 v = v(vdd_supply)*(sweep*v(sweep2) + (1 - sweep)*bit2)

* Supply ramp, idle, load bursts, then a slow step from 1.08 V to 1.32 V
* The code sweep holds the corner supply and has no bursts. The block under test has its
* own ammeter so that its current can be read alone. Each
* supply ramp takes 2 us, and each level is held 12 us before it is read, so the line
* figure is a static one: at ff with wcs passives and 125 C the rail moved 0.7% in the 3 us
* after a ramp, as the reference that it feeds settled, and was within 0.01% of its level
* after 8 us (a scratch run of this deck with longer holds).
vsteps supply_steps 0 pwl(0 0 1u {vdd} 32u {vdd} 34u 1.08 46u 1.08 48u 1.32 60u 1.32)
vramp supply_ramp 0 pwl(0 0 1u {vdd})
bdd vdd 0 v = sweep*v(supply_ramp) + (1 - sweep)*v(supply_steps)
vsupply vdd_supply vdd dc 0

* Gate source through 50 ohm, one burst at 30 us, then twelve at 20 MHz from 31 us
vgate gate_pulses 0 pwl(0 0
+ 30u 0 30.00005u {vdd} 30.0009u {vdd} 30.00095u 0
+ 31u 0 31.00005u {vdd} 31.0009u {vdd} 31.00095u 0
+ 31.05u 0 31.05005u {vdd} 31.0509u {vdd} 31.05095u 0
+ 31.1u 0 31.10005u {vdd} 31.1009u {vdd} 31.10095u 0
+ 31.15u 0 31.15005u {vdd} 31.1509u {vdd} 31.15095u 0
+ 31.2u 0 31.20005u {vdd} 31.2009u {vdd} 31.20095u 0
+ 31.25u 0 31.25005u {vdd} 31.2509u {vdd} 31.25095u 0
+ 31.3u 0 31.30005u {vdd} 31.3009u {vdd} 31.30095u 0
+ 31.35u 0 31.35005u {vdd} 31.3509u {vdd} 31.35095u 0
+ 31.4u 0 31.40005u {vdd} 31.4009u {vdd} 31.40095u 0
+ 31.45u 0 31.45005u {vdd} 31.4509u {vdd} 31.45095u 0
+ 31.5u 0 31.50005u {vdd} 31.5009u {vdd} 31.50095u 0
+ 31.55u 0 31.55005u {vdd} 31.5509u {vdd} 31.55095u 0)
bgate gate_source 0 v = (1 - sweep)*v(gate_pulses)
rgate gate_source gate_in 50

* Two-inverter gate driver, the last glitch_gen stages
xdrive1p gate_mid gate_in vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14
xdrive1n gate_mid gate_in 0 0 sg13_lv_nmos w=24u l=0.13u ng=12
xdrive2p gate gate_mid vdd vdd sg13_lv_pmos w=110u l=0.13u ng=55
xdrive2n gate gate_mid 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xwire gate 0 cparasitic c=10f

* Supply under test and its load at frequency code 7, the heaviest
xdut rtrim0 rtrim1 rtrim2 ready vring vdd_supply 0 ring_supply
xcore gate vdd vdd vdd drain vring vdd 0 pulse_core
xfilter drain rfout vdd 0 shaping_filter
rload rfout 0 50
cpad rfout 0 100f

* Loop broken at sense for the loop gain, at the chosen code
* Its supply is zero in the transients and the corner supply in the operating point. The
* load source takes the train's mean current in the second loop gain.
.param loop_load = 0
vloop vdd_loop 0 dc {vdd} pwl(0 0 1 0)
bltrim0 loop_trim0 0 v = v(vdd_loop)*bit0
bltrim1 loop_trim1 0 v = v(vdd_loop)*bit1
bltrim2 loop_trim2 0 v = v(vdd_loop)*bit2
xloop loop_trim0 loop_trim1 loop_trim2 ready_loop vring_loop sense_loop vdd_loop 0 ring_supply_loop
iloop vring_loop 0 dc {loop_load}
lbreak vring_loop sense_loop 1e6
cinject sense_loop inject 1
vinject inject 0 dc 0 ac 1

* Guess the running reference for the operating points
* At ss and -40 C under the train's load every stepping method otherwise ends with the
* reference off and the broken loop's rail below vss. The transients start from uic, so
* these guesses touch only the operating points.
.nodeset v(vring_loop)=1 v(sense_loop)=1 v(xloop.bias_n)=0.35 v(xloop.vref)=0.55

.control
set failed = no
save v(vring) v(ready)

* Step the rail code
* Code 0 is held 12 us for the start-up, and every further code 4 us. Each level is the
* mean over the last microsecond of its code.
tran 20n 40u 0 uic
echo "code sweep done"
let vring_code0_v = -1
meas tran vring_code0_v avg v(vring) from=11u to=12u
let vring_code1_v = -1
meas tran vring_code1_v avg v(vring) from=15u to=16u
let vring_code2_v = -1
meas tran vring_code2_v avg v(vring) from=19u to=20u
let vring_code3_v = -1
meas tran vring_code3_v avg v(vring) from=23u to=24u
let vring_code4_v = -1
meas tran vring_code4_v avg v(vring) from=27u to=28u
let vring_code5_v = -1
meas tran vring_code5_v avg v(vring) from=31u to=32u
let vring_code6_v = -1
meas tran vring_code6_v avg v(vring) from=35u to=36u
let vring_code7_v = -1
meas tran vring_code7_v avg v(vring) from=39u to=40u
let code_level = vector(8)
let code_level[0] = vring_code0_v
let code_level[1] = vring_code1_v
let code_level[2] = vring_code2_v
let code_level[3] = vring_code3_v
let code_level[4] = vring_code4_v
let code_level[5] = vring_code5_v
let code_level[6] = vring_code6_v
let code_level[7] = vring_code7_v
let code = 0
let best_code = -1
let best_error = 1
while code < 8
  if code_level[code] < 0.5
    echo "FAIL level at code $&code missing"
    set failed = yes
  end
  if abs(code_level[code] - 1) < best_error
    let best_error = abs(code_level[code] - 1)
    let best_code = code
  end
  let code = code + 1
end
let code = 1
while code < 8
  if code_level[code] <= code_level[code - 1]
    echo "FAIL level not monotonic at code $&code"
    set failed = yes
  end
  let code = code + 1
end
let rail_code = best_code
let rail_level = code_level[best_code]
let rail_error_pct = 100*(rail_level - 1)
print vring_code0_v vring_code1_v vring_code2_v vring_code3_v
print vring_code4_v vring_code5_v vring_code6_v vring_code7_v
print rail_code rail_error_pct
set rail_level = "$&rail_level"

* Hold the chosen code
let bit0 = best_code % 2
let bit1 = floor(best_code/2) % 2
let bit2 = floor(best_code/4)
alterparam sweep = 0
alterparam bit0 = $&bit0
alterparam bit1 = $&bit1
alterparam bit2 = $&bit2
reset
save v(vring) v(gate) i(vsupply) v(vdd_supply) v(ready)

* Run the supply ramp and the load bursts
* The step limit of 20 ns holds only where nothing switches. The gate edges are breakpoints
* and the truncation error shortens the step within each burst.
tran 20n 60u 0 uic
echo "transient done"

* Read the idle level and the quiescent current
let vring_v = -1
let idle_current = 1
meas tran vring_v avg v(vring) from=28u to=30u
meas tran idle_current avg i(vsupply) from=28u to=30u
let quiescent_ua = -idle_current*1e6
if (vring_v < 0.5) or (quiescent_ua < 0)
  echo "FAIL idle level or current missing"
  set failed = yes
end
if abs(vring_v - $rail_level) > 0.002*vring_v
  echo "FAIL idle level $&vring_v V differs from the code sweep"
  set failed = yes
end

* Find the start-up time, the last entry into 1% of the idle level
let settle_low = 0.99*vring_v
let settle_high = 1.01*vring_v
set settle_low = "$&settle_low"
set settle_high = "$&settle_high"
let rise_time = -1
let fall_time = -1
let peak_level = -1
meas tran rise_time when v(vring)=$settle_low rise=last from=0 to=28u
meas tran peak_level max v(vring) from=0 to=28u
if peak_level > settle_high
  meas tran fall_time when v(vring)=$settle_high fall=last from=0 to=28u
  if fall_time < 0
    echo "FAIL start-up overshoot measure missing"
    set failed = yes
  end
end
let early_level = -1
meas tran early_level avg v(vring) from=22u to=23u
if (rise_time < 0) or (peak_level < 0) or (abs(early_level - vring_v) > 0.002*vring_v)
  echo "FAIL vring not settled before the bursts"
  set failed = yes
end
let startup_us = 1e6*max(rise_time, fall_time)

* Find when ready rises, and whether it was high outside 2% of the level before the bursts
let ready_time = -1
let idle_supply = -1
meas tran idle_supply avg v(vdd_supply) from=28u to=30u
let ready_threshold = 0.5*idle_supply
set ready_threshold = "$&ready_threshold"
meas tran ready_time when v(ready)=$ready_threshold rise=1
if ready_time < 0
  echo "FAIL ready never rises"
  set failed = yes
end
let ready_us = 1e6*ready_time
let ready_high = v(ready) gt 0.5*v(vdd_supply)
let outside = abs(v(vring) - vring_v) gt 0.02*vring_v
let after_ramp = time gt 1u
let before_bursts = time lt 30u
let ready_early = vecmax(ready_high*outside*after_ramp*before_bursts)
let ready_low_later = vecmin(ready_high + (time lt 28u))
if ready_low_later < 1
  echo "FAIL ready falls after the start-up"
  set failed = yes
end

* Measure the single burst
let burst_end = -1
let lowest = -1
let half = 0.5*vring_v
set half = "$&half"
meas tran burst_end when v(gate)=$half fall=1 from=30u
meas tran lowest min v(vring) from=30u to=30.02u
let droop_pct = 100*(vring_v - lowest)/vring_v
let band_low = vring_v*(1 - 0.002)
let band_high = vring_v*(1 + 0.002)
set band_low = "$&band_low"
set band_high = "$&band_high"
let back_time = -1
meas tran back_time when v(vring)=$band_low rise=1 from=30.0001u
let overshoot = -1
meas tran overshoot max v(vring) from=30.0001u to=30.99u
let settled_end = -1
meas tran settled_end avg v(vring) from=30.9u to=30.99u
if (burst_end < 0) or (lowest < 0) or (back_time < 0) or (overshoot < 0) or (settled_end < 0)
  echo "FAIL single burst measure missing"
  set failed = yes
end
if overshoot > band_high
  let back_time = -1
  meas tran back_time when v(vring)=$band_high fall=last from=30.0001u to=30.99u
  if back_time < 0
    echo "FAIL overshoot recovery missing"
    set failed = yes
  end
end
if abs(settled_end - vring_v) > 0.002*vring_v
  echo "FAIL vring not back within 0.2% before the train"
  set failed = yes
end
let recovery_ns = (back_time - burst_end)*1e9

* Read each burst's level in the train
* A burst's level is vring as its gate starts to rise, and the deepest of the twelve is
* taken against the idle level.
let burst = 0
let deepest = vring_v
let train_lowest = vring_v
while burst < 12
  let start = 31u + 50n*burst
  let stop = start + 50n
  set start = "$&start"
  set stop = "$&stop"
  let burst_level = -1
  let burst_lowest = -1
  meas tran burst_level find v(vring) at=$start
  meas tran burst_lowest min v(vring) from=$start to=$stop
  if (burst_level < 0) or (burst_lowest < 0)
    echo "FAIL level of train burst $&burst missing"
    set failed = yes
  end
  let deepest = min(deepest, burst_level)
  let train_lowest = min(train_lowest, burst_lowest)
  let burst = burst + 1
end
let train_pct = 100*(vring_v - deepest)/vring_v
let train_lowest_pct = 100*(vring_v - train_lowest)/vring_v

* Measure the level after the twelve bursts
let train_level = -1
meas tran train_level find v(vring) at=31.5999u
let train_level_pct = 100*(train_level - vring_v)/vring_v
if train_level < 0
  echo "FAIL train level missing"
  set failed = yes
end

* Compare the two supply ends
let level_low = -1
let level_high = -1
let check_low = -1
let check_high = -1
meas tran level_low avg v(vring) from=45u to=46u
meas tran level_high avg v(vring) from=59u to=60u
meas tran check_low avg v(vdd_supply) from=45u to=46u
meas tran check_high avg v(vdd_supply) from=59u to=60u
if (level_low < 0) or (level_high < 0) or (abs(check_low - 1.08) > 1e-3) or (abs(check_high - 1.32) > 1e-3)
  echo "FAIL supply step levels missing"
  set failed = yes
end
let line_regulation_pct = 100*abs(level_high - level_low)/vring_v
print vring_v quiescent_ua startup_us ready_us ready_early
print droop_pct recovery_ns train_pct train_lowest_pct train_level_pct line_regulation_pct
set idle_level = "$&vring_v"

* Break the loop at idle and at the train's mean load
* Each operating point starts from a reset circuit. At ss and -40 C the operating point
* that followed the transient, and the one that ac computes after op, failed every
* stepping method and fell back to a transient one whose loop gain was -34 dB; from a
* reset, source stepping converges.
reset
op
let loop_level = v(vring_loop)
let loop_gap = abs(v(vring_loop) - v(sense_loop))
let loop_ready = v(ready_loop)
if (loop_gap > 1e-3) or (abs(loop_level - $idle_level) > 0.02*$idle_level)
  echo "FAIL broken loop operating point is off at the idle load: $&loop_level V against $idle_level V"
  set failed = yes
end
if loop_ready < 0.9*v(vdd_loop)
  echo "FAIL ready low in the operating point at the idle load: $&loop_ready V"
  set failed = yes
end
reset
ac dec 40 10 1g
let loop_gain = -v(vring_loop)/v(sense_loop)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let crossover = -1
let low_gain = -1
meas ac low_gain find gain_db at=100
meas ac crossover when gain_db=0 fall=1
if (crossover < 0) or (low_gain < 20)
  echo "FAIL loop gain crossover missing at the idle load"
  set failed = yes
end
set crossover = "$&crossover"
let crossover_phase = 0
let low_phase = 0
meas ac crossover_phase find phase_deg at=$crossover
meas ac low_phase find phase_deg at=100
if abs(low_phase) > 45
  echo "FAIL loop phase does not start near zero at the idle load: $&low_phase"
  set failed = yes
end
let margin = 180 + crossover_phase - low_phase
set margin_idle = "$&margin"
let crossover_mhz = crossover/1e6
set crossover_idle = "$&crossover_mhz"
set low_gain_idle = "$&low_gain"

* Repeat at the train's mean load
alterparam loop_load = 80u
reset
op
let loop_level = v(vring_loop)
let loop_gap = abs(v(vring_loop) - v(sense_loop))
let loop_ready = v(ready_loop)
if (loop_gap > 1e-3) or (abs(loop_level - $idle_level) > 0.02*$idle_level)
  echo "FAIL broken loop operating point is off at the train load: $&loop_level V against $idle_level V"
  set failed = yes
end
if loop_ready < 0.9*v(vdd_loop)
  echo "FAIL ready low in the operating point at the train load: $&loop_ready V"
  set failed = yes
end
reset
ac dec 40 10 1g
let loop_gain = -v(vring_loop)/v(sense_loop)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let crossover = -1
let low_gain = -1
meas ac low_gain find gain_db at=100
meas ac crossover when gain_db=0 fall=1
if (crossover < 0) or (low_gain < 20)
  echo "FAIL loop gain crossover missing at the train load"
  set failed = yes
end
set crossover = "$&crossover"
let crossover_phase = 0
let low_phase = 0
meas ac crossover_phase find phase_deg at=$crossover
meas ac low_phase find phase_deg at=100
if abs(low_phase) > 45
  echo "FAIL loop phase does not start near zero at the train load: $&low_phase"
  set failed = yes
end
let margin = 180 + crossover_phase - low_phase
set margin_train = "$&margin"
let crossover_mhz = crossover/1e6
set crossover_train = "$&crossover_mhz"
set low_gain_train = "$&low_gain"

let phase_margin_idle_deg = $margin_idle
let phase_margin_train_deg = $margin_train
let phase_margin_deg = min(phase_margin_idle_deg, phase_margin_train_deg)
let crossover_mhz = $crossover_idle
let crossover_train_mhz = $crossover_train
let low_gain_db = $low_gain_idle
let low_gain_train_db = $low_gain_train

print phase_margin_deg phase_margin_idle_deg phase_margin_train_deg
print crossover_mhz crossover_train_mhz low_gain_db low_gain_train_db
if $failed eq yes
  echo "ring_supply bench failed, see the lines above"
  quit 1
end
.endc

.end
