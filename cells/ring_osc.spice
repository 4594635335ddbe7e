* Pulsed ring oscillator

.subckt ring_osc gate ftrim0 ftrim1 ftrim2 n3 vdd vss

* Ring stages
* At slow_cold gm R is 12.9 at the trip point (gm 4.32 mS, rsil 2.98 kohm), so the ring
* grows from the trip point at every corner.
* Node budget at typ, code 0: next gate 151 fF, own drains 72 fF (21 fF of it junction),
* trim bank off about 20 fF (estimated from the code 0 frequency), rsil ends 23 fF, wire 5 fF.
* Each part was taken alone from an AC run at 8 GHz, biased at the 0.60 V trip point.
* n3 also carries the buffer gate (20 fF), the one asymmetry, which sets the start phase.
xp1 n2 n1 vdd vdd sg13_lv_pmos w=75u l=0.13u ng=26   ; 1.5 times the NMOS puts the trip point near half of vdd
xn1 n2 n1 virtual vss sg13_lv_nmos w=50u l=0.13u ng=26   ; width set by gm R at slow_cold, wider is no faster
xr1 n1 n2 vss rsil w=0.5u l=245u   ; 3.30 kohm at typ, long enough for gm R above 12 at slow_cold
xp2 n3 n2 vdd vdd sg13_lv_pmos w=75u l=0.13u ng=26
xn2 n3 n2 virtual vss sg13_lv_nmos w=50u l=0.13u ng=26
xr2 n2 n3 vss rsil w=0.5u l=245u
xp3 n1 n3 vdd vdd sg13_lv_pmos w=75u l=0.13u ng=26
xn3 n1 n3 virtual vss sg13_lv_nmos w=50u l=0.13u ng=26
xr3 n3 n1 vss rsil w=0.5u l=245u

* Footer
xfooter virtual gate vss vss sg13_lv_nmos w=150u l=0.13u ng=30   ; 49 mV mean drop at 14 mA mean ring current, fast_cold

* Trim code inverters
* A high code bit turns on its PMOS switches, which tie the unit plates to vdd.
xtp0 code0_b ftrim0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; static, 12 um of switch gate
xtn0 code0_b ftrim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; static level only
xtp1 code1_b ftrim1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; static, 24 um of switch gate
xtn1 code1_b ftrim1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xtp2 code2_b ftrim2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; static, 48 um of switch gate
xtn2 code2_b ftrim2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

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
xwireb code0_b vss cparasitic c=3f
xwirec code1_b vss cparasitic c=3f
xwired code2_b vss cparasitic c=3f

.ends ring_osc

.subckt ring_trim_bank node on0_b on1_b on2_b vdd vss

* Units and switches
* A unit is 9.8 fF. The bank spans only what the fast process needs, because every off
* unit still loads the node through its switch, and the slow process has no speed to spare.
* Even finger counts put the plate on the shared drain, which has the smaller junction.

* One unit
xc1 node plate1 cap_cmim w=2.5u l=2.5u
xs1 plate1 on0_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; about 0.5 kohm, a quarter of the unit's reactance at 8 GHz

* Two units
xc2a node plate2 cap_cmim w=2.5u l=2.5u
xc2b node plate2 cap_cmim w=2.5u l=2.5u
xs2 plate2 on1_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; scaled with the units

* Four units
xc4a node plate4 cap_cmim w=2.5u l=2.5u
xc4b node plate4 cap_cmim w=2.5u l=2.5u
xc4c node plate4 cap_cmim w=2.5u l=2.5u
xc4d node plate4 cap_cmim w=2.5u l=2.5u
xs4 plate4 on2_b vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4   ; scaled with the units

.ends ring_trim_bank
