* Glitch generator gate pulse

.option method=gear reltol=1e-4

* Supplies
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}

* Trigger through 50 ohm
vtrig trig_source 0 pulse(0 {vdd} 1n 50p 50p 10n 50n)
rtrig trig_source trig 50

* Trim code
.param bit0=0 bit1=0
vwtrim0 wtrim0 0 {vdd*bit0}
vwtrim1 wtrim1 0 {vdd*bit1}

xdut trig wtrim0 wtrim1 gate vdd 0 glitch_gen

* Ring footer
xfooter ring gate 0 0 sg13_lv_nmos w=150u l=0.13u ng=30
rfooter vdd_load ring 1k

* Buffer switch input
xbufferp buffer gate vdd_load vdd_load sg13_lv_pmos w=3u l=0.13u ng=1
xbuffern buffer gate 0 0 sg13_lv_nmos w=2u l=0.13u ng=1

* Gate wire
xgatewire gate 0 cparasitic c=10f

.control
set failed = no
let widths = vector(4)
let rises = vector(4)
let falls = vector(4)
let plate_low = vector(4)
let plate_high = vector(4)
let energies = vector(4)

* Print one drain junction capacitance
op
let supply = v(vdd)
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply
let cjd = @n.xdut.xlastn.nsg13_lv_nmos[cjd]
echo "supply $&supply V, last stage NMOS drain junction $&cjd F"
set supply = "$&supply"
set half = "$&half"
set low = "$&low"
set high = "$&high"

foreach code 0 1 2 3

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
  tran 1p 100n 0 5p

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

  * Measure width and edges
  let start1 = -1
  let stop1 = -1
  let start2 = -1
  let stop2 = -1
  let rise20 = -1
  let rise80 = -1
  let fall80 = -1
  let fall20 = -1
  meas tran start1 when v(gate)=$half rise=1
  meas tran stop1 when v(gate)=$half fall=1
  meas tran start2 when v(gate)=$half rise=1 from=50n
  meas tran stop2 when v(gate)=$half fall=1 from=50n
  meas tran rise20 when v(gate)=$low rise=1
  meas tran rise80 when v(gate)=$high rise=1
  meas tran fall80 when v(gate)=$high fall=1
  meas tran fall20 when v(gate)=$low fall=1
  let missing = (start1 lt 0) + (stop1 lt 0) + (start2 lt 0) + (stop2 lt 0) + (rise20 lt 0) + (rise80 lt 0) + (fall80 lt 0) + (fall20 lt 0)
  if missing > 0
    echo "FAIL code $code edge measurement missing"
    set failed = yes
  end
  let width1 = stop1 - start1
  let width2 = stop2 - start2
  let rise_time = rise80 - rise20
  let fall_time = fall20 - fall80

  * Check the off plates
  let plate0_min = -9
  let plate0_max = -9
  let plate1_min = -9
  let plate1_max = -9
  meas tran plate0_min min v(xdut.plate0) from=0.5n to=100n
  meas tran plate0_max max v(xdut.plate0) from=0.5n to=100n
  meas tran plate1_min min v(xdut.plate1) from=0.5n to=100n
  meas tran plate1_max max v(xdut.plate1) from=0.5n to=100n
  if $code < 2
    if (plate1_min < -0.1) or (plate1_max > $supply + 0.1)
      echo "FAIL code $code plate1 off but leaves the rails"
      set failed = yes
    end
  end
  if ($code = 0) or ($code = 2)
    if (plate0_min < -0.1) or (plate0_max > $supply + 0.1)
      echo "FAIL code $code plate0 off but leaves the rails"
      set failed = yes
    end
  end

  * Measure idle current and energy
  let idle_low = 1
  let idle_high = 1
  let charge_edge = 1
  let charge_period = 1
  meas tran idle_low avg i(vdd) from=40n to=50n
  meas tran idle_high avg i(vdd) from=6n to=10.5n
  meas tran charge_edge integ i(vdd) from=0.9n to=6n
  meas tran charge_period integ i(vdd) from=0.9n to=50.9n
  let current_low = -idle_low
  let current_high = -idle_high
  let energy_edge = -charge_edge*$supply
  let energy_period = -charge_period*$supply

  let widths[$code] = width2*1e9
  let rises[$code] = rise_time*1e12
  let falls[$code] = fall_time*1e12
  let energies[$code] = energy_period*1e12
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
let width_code0_ns = widths[0]
let width_code1_ns = widths[1]
let width_code2_ns = widths[2]
let width_code3_ns = widths[3]
let rise_ps = vecmax(rises)
let fall_ps = vecmax(falls)
let off_plate_min_v = vecmin(plate_low[0,2])
let off_plate_max_v = vecmax(plate_high[0,2])
let energy_code3_pj = energies[3]
print width_code0_ns width_code1_ns width_code2_ns width_code3_ns
print rise_ps fall_ps off_plate_min_v off_plate_max_v energy_code3_pj
if $failed eq yes
  echo "glitch_gen bench failed, see the lines above"
  quit 1
end
.endc
