* Pulsed ring oscillator

.subckt ring_osc gate ftrim0 ftrim1 ftrim2 n3 vdd vss

* Ring stages
* Sized at slow_cold for gm R of 12.8 at the trip point (gm 4.7 mS, rsil 2.7 kohm), so
* the ring grows from the trip point at every corner. Node budget (typ, each node):
* next gate 95 fF, own drains 45 fF, trim bank off 18 fF, rsil ends 2 x 10 fF, wire 5 fF.
* n3 also carries the buffer gate (about 20 fF), the one asymmetry, which sets the start phase.
xp1 n2 n1 vdd vdd sg13_lv_pmos w=75u l=0.13u ng=26   ; 1.5 times the NMOS puts the trip point near mid-supply at slow_cold
xn1 n2 n1 virtual vss sg13_lv_nmos w=50u l=0.13u ng=26   ; width set by gm R at slow_cold with a short rsil
xr1 n1 n2 vss rsil w=0.5u l=220u   ; 2.3 kohm at typ, the shortest that keeps gm R at 12 at slow_cold
xp2 n3 n2 vdd vdd sg13_lv_pmos w=75u l=0.13u ng=26   ; as stage 1
xn2 n3 n2 virtual vss sg13_lv_nmos w=50u l=0.13u ng=26   ; as stage 1
xr2 n2 n3 vss rsil w=0.5u l=220u   ; as stage 1
xp3 n1 n3 vdd vdd sg13_lv_pmos w=75u l=0.13u ng=26   ; as stage 1
xn3 n1 n3 virtual vss sg13_lv_nmos w=50u l=0.13u ng=26   ; as stage 1
xr3 n3 n1 vss rsil w=0.5u l=220u   ; as stage 1

* Footer
xfooter virtual gate vss vss sg13_lv_nmos w=150u l=0.13u ng=30   ; 25 mV drop at 23 mA peak ring current, ff at -40 C

* Trim code inverters
* A high code bit turns its PMOS switches on, so each unit is shorted to vdd.
xtp0 code0_b ftrim0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; drives 18 um of switch gate, static
xtn0 code0_b ftrim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; static level only
xtp1 code1_b ftrim1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; as bit 0
xtn1 code1_b ftrim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as bit 0
xtp2 code2_b ftrim2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; as bit 0
xtn2 code2_b ftrim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; as bit 0

* Trim banks
* An off plate must idle at vdd. The nodes first fall from vdd when the footer closes, so a
* plate held low would be pushed below vss and forward-bias its switch junction.
xbank1 n1 code0_b code1_b code2_b vdd vss ring_trim_bank
xbank2 n2 code0_b code1_b code2_b vdd vss ring_trim_bank
xbank3 n3 code0_b code1_b code2_b vdd vss ring_trim_bank

* Wire loads
xwire1 n1 vss cparasitic c=5f   ; ring node, compact layout
xwire2 n2 vss cparasitic c=5f   ; ring node, compact layout
xwire3 n3 vss cparasitic c=8f   ; ring node plus the run to the buffer gate
xwirev virtual vss cparasitic c=10f   ; virtual ground rail across three stages
xwireb code0_b vss cparasitic c=3f   ; trim control, static
xwirec code1_b vss cparasitic c=3f   ; trim control, static
xwired code2_b vss cparasitic c=3f   ; trim control, static

.ends ring_osc

.subckt ring_trim_bank node on0_b on1_b on2_b vdd vss

* Unit of 9.4 fF, each code step about 6% of the node
xc1 node plate1 cap_cmim w=2.5u l=2.5u   ; one unit
xs1 plate1 on0_b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1   ; 0.3 kohm, a quarter of the unit's reactance at 8 GHz

* Two units
xc2a node plate2 cap_cmim w=2.5u l=2.5u   ; unit
xc2b node plate2 cap_cmim w=2.5u l=2.5u   ; unit
xs2 plate2 on1_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2   ; scaled with the units

* Four units
xc4a node plate4 cap_cmim w=2.5u l=2.5u   ; unit
xc4b node plate4 cap_cmim w=2.5u l=2.5u   ; unit
xc4c node plate4 cap_cmim w=2.5u l=2.5u   ; unit
xc4d node plate4 cap_cmim w=2.5u l=2.5u   ; unit
xs4 plate4 on2_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4   ; scaled with the units

.ends ring_trim_bank
