* Pulsed ring oscillator

.subckt ring_osc gate ftrim0 ftrim1 ftrim2 n1 n2 n3 vring vdd vss

* Ring stages
* The stages run on vring with their own footers. A shared footer node would join n1 and n2
* through two stage NMOS at idle and spoil the held pattern.
xp1 n2 n1 vring vring sg13_lv_pmos w=30u l=0.13u ng=10   ; 1.5 times the NMOS, trip point near half of vring
xn1 n2 n1 source1 vss sg13_lv_nmos w=20u l=0.13u ng=10   ; large against the squarer and bank loads, 2.8 GHz at ss code 0
xp2 n3 n2 vring vring sg13_lv_pmos w=30u l=0.13u ng=10
xn2 n3 n2 source2 vss sg13_lv_nmos w=20u l=0.13u ng=10
xp3 n1 n3 vring vring sg13_lv_pmos w=30u l=0.13u ng=10
xn3 n1 n3 source3 vss sg13_lv_nmos w=20u l=0.13u ng=10

* Footers
xfooter1 source1 gate vss vss sg13_lv_nmos w=40u l=0.13u ng=20   ; twice the stage NMOS, a small share of the stage delay
xfooter2 source2 gate vss vss sg13_lv_nmos w=40u l=0.13u ng=20
xfooter3 source3 gate vss vss sg13_lv_nmos w=40u l=0.13u ng=20

* Feedback resistors
* Each rsil is opened at idle by a transmission gate, since a held node at the other rail
* than its neighbour would draw 0.25 mA through it.
xr1 n2 feedback1 vss rsil w=0.5u l=280u   ; 3.9 kohm at typ, longer loads the node with more rsil capacitance
xr2 n3 feedback2 vss rsil w=0.5u l=280u
xr3 n1 feedback3 vss rsil w=0.5u l=280u
xtn1 feedback1 gate n1 vss sg13_lv_nmos w=2u l=0.13u ng=1   ; well under 1 kohm next to 3.9 kohm
xtp1 feedback1 gate_b n1 vring sg13_lv_pmos w=2u l=0.13u ng=1   ; passes the top of the swing
xtn2 feedback2 gate n2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xtp2 feedback2 gate_b n2 vring sg13_lv_pmos w=2u l=0.13u ng=1
xtn3 feedback3 gate n3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xtp3 feedback3 gate_b n3 vring sg13_lv_pmos w=2u l=0.13u ng=1

* Idle pattern
* At idle n1 and n3 sit at vring and n2 at vss, two consistent stages and one pending edge.
* The footers then start the ring from that edge, so every node makes its first full
* transition within three stage delays. Unused holders are drawn on every node for equal load.
xh1p n1 gate vring vring sg13_lv_pmos w=1u l=0.13u ng=1   ; holds n1 high, restores it within 5 ns after a burst
xh1n n1 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; load only
xh2p n2 vdd vring vring sg13_lv_pmos w=1u l=0.13u ng=1   ; load only
xh2n n2 gate_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds n2 low
xh3p n3 vdd vring vring sg13_lv_pmos w=1u l=0.13u ng=1   ; load only, stage 2 holds n3 high
xh3n n3 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; load only

* Gate inverse
xgbp gate_b gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; three switch gates and one holder
xgbn gate_b gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Code buffers
* The PMOS switches of the high banks get their gates from vring. Held at vdd above their
* vring source, an off switch leaks gate current into its floating plate and lifts it
* 0.16 V over vring at fast_cold.
xcb0p code0_b ftrim0 vring vring sg13_lv_pmos w=1u l=0.13u ng=1   ; static
xcb0n code0_b ftrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcb1p code1_b ftrim1 vring vring sg13_lv_pmos w=1u l=0.13u ng=1
xcb1n code1_b ftrim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcb2p code2_b ftrim2 vring vring sg13_lv_pmos w=1u l=0.13u ng=1
xcb2n code2_b ftrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn0p code0_n ftrim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; vdd pair for the NMOS switches
xcn0n code0_n ftrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn1p code1_n ftrim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcn1n code1_n ftrim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcn2p code2_n ftrim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xcn2n code2_n ftrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc0p code0 code0_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc0n code0 code0_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc1p code1 code1_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc1n code1 code1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2p code2 code2_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xc2n code2 code2_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Trim banks
* An off plate must idle at the rail that its node leaves first, or the first edge pushes
* it past a rail and forward-biases its switch. n1 and n3 leave vring, n2 leaves vss.
xbank1 n1 code0_b code1_b code2_b vring ring_bank_high
xbank2 n2 code0 code1 code2 vss ring_bank_low
xbank3 n3 code0_b code1_b code2_b vring ring_bank_high

* Node trim
xcn1 n1 vss cap_cmim w=1.2u l=1.2u   ; smallest plate, left for balancing the drawn nodes
xcn2 n2 vss cap_cmim w=1.2u l=1.2u
xcn3 n3 vss cap_cmim w=1.2u l=1.2u

.ends ring_osc

.subckt ring_bank_high node on0_b on1_b on2_b vring

* Units and switches
* A unit is 25.2 fF. Seven units span the ring by about 1.7, the spread between ss code 0
* and the trim target on ff.
xc1 node plate1 cap_cmim w=4.1u l=4.1u
xs1 plate1 on0_b vring vring sg13_lv_pmos w=2u l=0.13u ng=1   ; about 1.5 kohm, a sixth of the unit's reactance at 2.7 GHz
xc2a node plate2 cap_cmim w=4.1u l=4.1u
xc2b node plate2 cap_cmim w=4.1u l=4.1u
xs2 plate2 on1_b vring vring sg13_lv_pmos w=4u l=0.13u ng=2   ; scaled with the units
xc4a node plate4 cap_cmim w=4.1u l=4.1u
xc4b node plate4 cap_cmim w=4.1u l=4.1u
xc4c node plate4 cap_cmim w=4.1u l=4.1u
xc4d node plate4 cap_cmim w=4.1u l=4.1u
xs4 plate4 on2_b vring vring sg13_lv_pmos w=8u l=0.13u ng=4   ; scaled with the units

.ends ring_bank_high

.subckt ring_bank_low node on0 on1 on2 vss

* Units and switches
* Same units as the high bank, with NMOS switches of the same on-resistance.
xc1 node plate1 cap_cmim w=4.1u l=4.1u
xs1 plate1 on0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; half the PMOS width for the same resistance
xc2a node plate2 cap_cmim w=4.1u l=4.1u
xc2b node plate2 cap_cmim w=4.1u l=4.1u
xs2 plate2 on1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xc4a node plate4 cap_cmim w=4.1u l=4.1u
xc4b node plate4 cap_cmim w=4.1u l=4.1u
xc4c node plate4 cap_cmim w=4.1u l=4.1u
xc4d node plate4 cap_cmim w=4.1u l=4.1u
xs4 plate4 on2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

.ends ring_bank_low
