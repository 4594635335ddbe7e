* Ring supply regulation, load steps, start-up and loop gain

.include ../cells/ring_supply.spice
.include ../cells/pulse_core.spice
.include ../cells/shaping_filter.spice

* Supply ramp, idle, load bursts, then a slow step from 1.08 V to 1.32 V
* The block under test has its own source so that its current can be read alone. Each
* supply ramp takes 2 us, and each level is held 12 us before it is read, so the line
* figure is a static one: at ff with wcs passives and 125 C the rail moved 0.7% in the 3 us
* after a ramp, as the reference that it feeds settled, and was within 0.01% of its level
* after 8 us (a scratch run of this deck with longer holds).
vsupply vdd_supply 0 dc 0 pwl(0 0 1u {vdd} 32u {vdd} 34u 1.08 46u 1.08 48u 1.32 60u 1.32)
vdd vdd 0 dc 0 pwl(0 0 1u {vdd} 32u {vdd} 34u 1.08 46u 1.08 48u 1.32 60u 1.32)

* Gate source through 50 ohm, one burst at 30 us, then eight at 20 MHz from 31 us
vgate gate_source 0 pwl(0 0
+ 30u 0 30.00005u {vdd} 30.0009u {vdd} 30.00095u 0
+ 31u 0 31.00005u {vdd} 31.0009u {vdd} 31.00095u 0
+ 31.05u 0 31.05005u {vdd} 31.0509u {vdd} 31.05095u 0
+ 31.1u 0 31.10005u {vdd} 31.1009u {vdd} 31.10095u 0
+ 31.15u 0 31.15005u {vdd} 31.1509u {vdd} 31.15095u 0
+ 31.2u 0 31.20005u {vdd} 31.2009u {vdd} 31.20095u 0
+ 31.25u 0 31.25005u {vdd} 31.2509u {vdd} 31.25095u 0
+ 31.3u 0 31.30005u {vdd} 31.3009u {vdd} 31.30095u 0
+ 31.35u 0 31.35005u {vdd} 31.3509u {vdd} 31.35095u 0)
rgate gate_source gate_in 50

* Two-inverter gate driver, the last glitch_gen stages
xdrive1p gate_mid gate_in vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14
xdrive1n gate_mid gate_in 0 0 sg13_lv_nmos w=24u l=0.13u ng=12
xdrive2p gate gate_mid vdd vdd sg13_lv_pmos w=110u l=0.13u ng=55
xdrive2n gate gate_mid 0 0 sg13_lv_nmos w=40u l=0.13u ng=20
xwire gate 0 cparasitic c=10f

* Supply under test and its load at trim code 7, the heaviest
xdut vring vdd_supply 0 ring_supply
xcore gate vdd vdd vdd drain vring vdd 0 pulse_core
xfilter drain rfout vdd 0 shaping_filter
rload rfout 0 50
cpad rfout 0 100f

* Loop broken at sense for the loop gain
* Its supply is zero in the transient and the corner supply in the operating point.
vloop vdd_loop 0 dc {vdd} pwl(0 0 1 0)
xloop vring_loop sense_loop vdd_loop 0 ring_supply_loop
lbreak vring_loop sense_loop 1e6
cinject sense_loop inject 1
vinject inject 0 dc 0 ac 1

.control
set failed = no
save v(vring) v(gate) i(vsupply) v(vdd_supply) v(vring_loop) v(sense_loop)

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

* Measure the level after eight bursts of the train
let train_level = -1
meas tran train_level find v(vring) at=31.3999u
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
print vring_v quiescent_ua startup_us
print droop_pct recovery_ns train_level_pct line_regulation_pct
set idle_level = "$&vring_v"

* Break the loop and find its crossover
* Each operating point starts from a reset circuit. At ss and -40 C the operating point
* that followed the transient, and the one that ac computes after op, failed every
* stepping method and fell back to a transient one whose loop gain was -34 dB; from a
* reset, source stepping converges.
reset
op
let loop_level = v(vring_loop)
let loop_gap = abs(v(vring_loop) - v(sense_loop))
if (loop_gap > 1e-3) or (abs(loop_level - $idle_level) > 0.01*$idle_level)
  echo "FAIL broken loop operating point is off: $&loop_level V against $idle_level V"
  set failed = yes
end
reset
ac dec 40 10 1g
let loop_gain = -v(vring_loop)/v(sense_loop)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)
let crossover = -1
let low_gain_db = -1
meas ac low_gain_db find gain_db at=100
meas ac crossover when gain_db=0 fall=1
if (crossover < 0) or (low_gain_db < 20)
  echo "FAIL loop gain crossover missing"
  set failed = yes
end
set crossover = "$&crossover"
let crossover_phase = 0
let low_phase = 0
meas ac crossover_phase find phase_deg at=$crossover
meas ac low_phase find phase_deg at=100
if abs(low_phase) > 45
  echo "FAIL loop phase does not start near zero: $&low_phase"
  set failed = yes
end
let phase_margin_deg = 180 + crossover_phase - low_phase
let crossover_mhz = crossover/1e6

print phase_margin_deg crossover_mhz low_gain_db
if $failed eq yes
  echo "ring_supply bench failed, see the lines above"
  quit 1
end
.endc

.end
