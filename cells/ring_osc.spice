* Pulsed ring oscillator

.subckt ring_osc gate ftrim0 ftrim1 ftrim2 n1 n2 n3 vring vdd vss

* Stages
* Every stage has its own footer. A shared footer node would join n1 and n2 through two
* stage NMOS at idle and spoil the held pattern.
xp1 n2 n1 vring vring sg13_lv_pmos w=58.5u l=0.13u ng=13   ; 1.5 times the NMOS, trip point near half of vring
xn1 n2 n1 source1 vss sg13_lv_nmos w=39u l=0.13u ng=13   ; drives the drawn node wiring, 26 um gave ss code 0 at 6.45 GHz extracted
xfooter1 source1 gate vss vss sg13_lv_nmos w=78u l=0.13u ng=26   ; twice the stage NMOS
xr1 n2 feedback1 vss rsil w=0.5u l=180u   ; 2.5 kohm at typ, shorter than revision 2 for speed and bank span
xtn1 feedback1 gate n1 vss sg13_lv_nmos w=2u l=0.13u ng=1   ; well under 1 kohm next to the rsil
xtp1 feedback1 gate_b n1 vring sg13_lv_pmos w=2u l=0.13u ng=1   ; pairs xtn1 as a transmission gate
xh1p n1 gate vring vring sg13_lv_pmos w=1u l=0.13u ng=1   ; holds n1 high, restores it within 5 ns after a burst
xh1n n1 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; off, loads n1 as the holders load the other nodes

* Stages 2 and 3 repeat stage 1 device for device, so the three nodes load alike; only the
* holders' gate nets differ, and the off holders (gate at vdd or vss) match their load.
xp2 n3 n2 vring vring sg13_lv_pmos w=58.5u l=0.13u ng=13
xn2 n3 n2 source2 vss sg13_lv_nmos w=39u l=0.13u ng=13
xfooter2 source2 gate vss vss sg13_lv_nmos w=78u l=0.13u ng=26
xr2 n3 feedback2 vss rsil w=0.5u l=180u
xtn2 feedback2 gate n2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xtp2 feedback2 gate_b n2 vring sg13_lv_pmos w=2u l=0.13u ng=1
xh2p n2 vdd vring vring sg13_lv_pmos w=1u l=0.13u ng=1
xh2n n2 gate_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; holds n2 low

xp3 n1 n3 vring vring sg13_lv_pmos w=58.5u l=0.13u ng=13
xn3 n1 n3 source3 vss sg13_lv_nmos w=39u l=0.13u ng=13
xfooter3 source3 gate vss vss sg13_lv_nmos w=78u l=0.13u ng=26
xr3 n1 feedback3 vss rsil w=0.5u l=180u
xtn3 feedback3 gate n3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xtp3 feedback3 gate_b n3 vring sg13_lv_pmos w=2u l=0.13u ng=1
xh3p n3 vdd vring vring sg13_lv_pmos w=1u l=0.13u ng=1
xh3n n3 vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* Idle pattern
* At idle n1 and n3 sit at vring and n2 at vss, two consistent stages and one pending edge,
* so the footers start the ring from that edge. The holders differ between stages only in
* their gate nets. n3 is held high by stage 2 itself.

* Gate inverse
xgbp gate_b gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; three switch gates and one holder
xgbn gate_b gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; half the PMOS

* Code decoder
xdecoder ftrim0 ftrim1 ftrim2 on1 on2 on3 on4 on5 on6 on7 vring vss ring_decoder

* Trim banks
* The banks are the same devices. An off plate must idle at the rail that its node leaves
* first, or the first edge pushes it past a rail and forward-biases a junction. n1 and n3
* leave vring, so their keepers follow the code, and n2 leaves vss, so its keepers are held off
* and the off switches hold its plates at vss.
xbank1 n1 on1 on2 on3 on4 on5 on6 on7 on1 on2 on3 on4 on5 on6 on7 vring vss ring_bank
xbank2 n2 on1 on2 on3 on4 on5 on6 on7 vring vring vring vring vring vring vring vring vss ring_bank
xbank3 n3 on1 on2 on3 on4 on5 on6 on7 on1 on2 on3 on4 on5 on6 on7 vring vss ring_bank

* Node capacitors
xcn1 n1 vss cap_cmim w=1.2u l=1.2u   ; smallest plate, left for balancing the drawn nodes
xcn2 n2 vss cap_cmim w=1.2u l=1.2u   ; as xcn1
xcn3 n3 vss cap_cmim w=1.2u l=1.2u   ; as xcn1

.ends ring_osc

.subckt ring_bank node on1 on2 on3 on4 on5 on6 on7 keep1 keep2 keep3 keep4 keep5 keep6 keep7 vring vss

* Elements
* Code k switches in elements 1 to k. The plates grow so that every code step lowers the
* frequency by about the same ratio. With the first, narrower stages that was 10.5% at tt on
* the schematic; the wider stages and the drawn wiring bring it to 7.6 to 7.8% at ss, 6.4 to
* 7.8% at tt and 6.1 to 6.8% at ff (pulse bench searches on the extracted core at 1.2 V and
* 27 C). Each switch scales with its plate, so every element sees the same switch
* resistance against its reactance.
xc1 node plate1 cap_cmim w=4.2u l=4.2u
xs1 plate1 on1 vss vss sg13_lv_nmos w=3.06u l=0.13u ng=2   ; code 7 drift on ss -3.2% to +4.9%, twice this width gave -2.9% to +4.4% and a slower code 0
xk1 plate1 keep1 vring vring sg13_lv_pmos w=0.15u l=2u ng=1   ; weak, the off plate drifts under 0.1 V in a burst
xc2 node plate2 cap_cmim w=4.35u l=4.35u
xs2 plate2 on2 vss vss sg13_lv_nmos w=3.28u l=0.13u ng=2
xk2 plate2 keep2 vring vring sg13_lv_pmos w=0.15u l=2u ng=1
xc3 node plate3 cap_cmim w=4.52u l=4.52u
xs3 plate3 on3 vss vss sg13_lv_nmos w=3.56u l=0.13u ng=2
xk3 plate3 keep3 vring vring sg13_lv_pmos w=0.15u l=2u ng=1
xc4 node plate4 cap_cmim w=4.73u l=4.73u
xs4 plate4 on4 vss vss sg13_lv_nmos w=3.88u l=0.13u ng=2
xk4 plate4 keep4 vring vring sg13_lv_pmos w=0.15u l=2u ng=1
xc5 node plate5 cap_cmim w=4.96u l=4.96u
xs5 plate5 on5 vss vss sg13_lv_nmos w=4.26u l=0.13u ng=2
xk5 plate5 keep5 vring vring sg13_lv_pmos w=0.15u l=2u ng=1
xc6 node plate6 cap_cmim w=5.19u l=5.19u
xs6 plate6 on6 vss vss sg13_lv_nmos w=4.68u l=0.13u ng=2
xk6 plate6 keep6 vring vring sg13_lv_pmos w=0.15u l=2u ng=1
xc7 node plate7 cap_cmim w=5.46u l=5.46u
xs7 plate7 on7 vss vss sg13_lv_nmos w=5.18u l=0.13u ng=2
xk7 plate7 keep7 vring vring sg13_lv_pmos w=0.15u l=2u ng=1

.ends ring_bank

.subckt ring_decoder ftrim0 ftrim1 ftrim2 on1 on2 on3 on4 on5 on6 on7 vring vss

* Thermometer code on vring
* The decoder runs on vring, so the switches' gate level does not follow vdd. Its inputs
* come at vdd, which only turns the PMOS harder off.

* on1, any bit
xa1 a1 ftrim0 a1s1 vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xa2 a1s1 ftrim1 a1s2 vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xa3 a1s2 ftrim2 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xa4 a1 ftrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa5 a1 ftrim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa6 a1 ftrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xa7 on1 a1 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xa8 on1 a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* on2, ftrim1 or ftrim2
xb1 a2 ftrim1 a2s1 vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xb2 a2s1 ftrim2 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xb3 a2 ftrim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb4 a2 ftrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xb5 on2 a2 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xb6 on2 a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* on3, ftrim2 or both low bits
xc1 a3 ftrim2 a3s1 vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xc2 a3s1 ftrim1 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xc3 a3s1 ftrim0 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xc4 a3 ftrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc5 a3 ftrim1 a3s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc6 a3s2 ftrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xc7 on3 a3 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xc8 on3 a3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* on4, ftrim2
xd1 a4 ftrim2 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xd2 a4 ftrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd3 on4 a4 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xd4 on4 a4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* on5, ftrim2 and either low bit
xe1 a5 ftrim2 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xe2 a5 ftrim1 a5s1 vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xe3 a5s1 ftrim0 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xe4 a5 ftrim2 a5s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xe5 a5s2 ftrim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xe6 a5s2 ftrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xe7 on5 a5 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xe8 on5 a5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* on6, ftrim2 and ftrim1
xf1 a6 ftrim2 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xf2 a6 ftrim1 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xf3 a6 ftrim2 a6s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf4 a6s1 ftrim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xf5 on6 a6 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xf6 on6 a6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* on7, every bit
xg1 a7 ftrim2 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xg2 a7 ftrim1 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xg3 a7 ftrim0 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xg4 a7 ftrim2 a7s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg5 a7s1 ftrim1 a7s2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg6 a7s2 ftrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg7 on7 a7 vring vring sg13_lv_pmos w=0.5u l=0.13u ng=1
xg8 on7 a7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

.ends ring_decoder
