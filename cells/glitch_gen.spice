* Glitch generator
.subckt glitch_gen trig wtrim0 wtrim1 wtrim2 ready gate vring vdd vss

* Input buffer
* A single inverter would put the pulse on the falling trigger edge, so the
* trigger is buffered by an inverter pair.
xin1p trig_n trig vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ small load on the 50 ohm trigger line
xin1n trig_n trig vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the PMOS for a centred threshold
xin2p trig_buf trig_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the NAND input
xin2n trig_buf trig_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast rise of trig_buf starts the pulse

* Chain entry
* The entry stage runs on vring, so the slow stages behind it see the same gate
* drive at every supply.
xentryp entry trig_n vring vring sg13_lv_pmos w=3u l=0.13u ng=1 $ sharp entry rise into the first slow stage
xentryn entry trig_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ restores entry after the trigger falls

* Delay chain
xchain1p chain1 entry vring vring sg13_lv_pmos w=1.5u l=0.13u ng=1 $ ring stage ratio, delay set by node capacitance
xchain1n chain1 entry vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sets the chain1 fall that trim bit 0 stretches
xchain2p chain2 chain1 vring vring sg13_lv_pmos w=1.5u l=0.13u ng=1 $ sets the chain2 rise that trim bit 1 stretches
xchain2n chain2 chain1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same inverter as the other slow stages
xchain3p chain3 chain2 vring vring sg13_lv_pmos w=1.5u l=0.13u ng=1 $ same inverter as the other slow stages
xchain3n chain3 chain2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sets the chain3 fall

* Fixed chain loads
xload1 chain1 vss cap_cmim w=2.7u l=2.7u $ code 0 near 0.85 ns on ss at 1.2 V, 27 C on a 1.00 V rail
xload2 chain2 vss cap_cmim w=3.35u l=3.35u $ code 0 near 0.85 ns on ss at 1.2 V, 27 C on a 1.00 V rail
xload3 chain3 vss cap_cmim w=2.7u l=2.7u $ code 0 near 0.85 ns on ss at 1.2 V, 27 C on a 1.00 V rail

* Edge restore
xsharp1p sharp1 chain3 vring vring sg13_lv_pmos w=1.5u l=0.13u ng=1 $ ring stage ratio, trips at half of vring
xsharp1n sharp1 chain3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ ring stage ratio, trips at half of vring
xsharp2p sharp2 sharp1 vring vring sg13_lv_pmos w=3u l=0.13u ng=1 $ drives one level shifter input
xsharp2n sharp2 sharp1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives one level shifter input

* Width trim
* Each bit adds its plate to one slow stage, in binary steps of about 0.08 ns at typ on a
* 1.00 V rail, so that eight codes span the 1.7 to 1.9 that one code's gate spreads between
* ss and ff. An off plate must sit at the rail that its node leaves first: chain1 and chain3
* idle high and fall first, so their switches are PMOS to vring, and chain2 idles low and
* rises first, so its switch is an NMOS to vss. The PMOS gates are driven from vring, because
* a gate held at vdd charges the floating plate through gate leakage until its junction
* conducts, 0.16 V over vring at fast_cold.
xtrim0 chain1 plate0 cap_cmim w=3.86u l=3.86u $ 22 fF, the unit step, so ff reaches 0.85 ns by code 6
xswitch0 plate0 wtrim0_n vring vring sg13_lv_pmos w=2u l=0.13u ng=1 $ on-resistance well below the chain edge time
xinvert0p wtrim0_n wtrim0 vring vring sg13_lv_pmos w=1u l=0.13u ng=1 $ static, off gate at vring
xinvert0n wtrim0_n wtrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum useful size
xtrim1 chain2 plate1 cap_cmim w=4.81u l=4.81u $ 35 fF, two units on the faster PMOS edge
xswitch1 plate1 wtrim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ on-resistance well below the chain edge time
xtrim2 chain3 plate2 cap_cmim w=7.78u l=7.78u $ 91 fF, four units
xswitch2 plate2 wtrim2_n vring vring sg13_lv_pmos w=8u l=0.13u ng=4 $ scaled with the plate
xinvert2p wtrim2_n wtrim2 vring vring sg13_lv_pmos w=1u l=0.13u ng=1 $ static, off gate at vring
xinvert2n wtrim2_n wtrim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum useful size

* Level shifter
* A vdd gate driven from vring would leave its PMOS partly on, so the chain
* comes back to vdd through a cross-coupled pair. late falls through its NMOS,
* which ends the pulse, so that NMOS is made strong against the cross PMOS.
xshiftan late sharp1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ overpowers xshiftap with a 1.0 V gate
xshiftbn late_n sharp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ late_n only has to rise before the next trigger
xshiftap late late_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ weak, so the late fall has little contention
xshiftbp late_n late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ weak, matched to xshiftap

* Edge NAND
* ready is the third input, so the gate stays low until ring_supply has settled. Its NMOS sits
* at the bottom of the stack, where it is static and its node is already discharged.
xnandap pulse_n trig_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ restores pulse_n after a short trigger
xnandbp pulse_n late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ pulse_n rise ends the gate pulse
xnandcp pulse_n ready vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, holds pulse_n high before ready
xnandan pulse_n trig_buf nand_stack vss sg13_lv_nmos w=8u l=0.13u ng=4 $ stack of three, fast pulse_n fall into drive1
xnandbn nand_stack late ready_stack vss sg13_lv_nmos w=8u l=0.13u ng=4 $ stack of three
xnandcn ready_stack ready vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ stack of three

* Driver stages 1 and 2
xdrive1p drive1 pulse_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ skewed up for the gate rise path
xdrive1n drive1 pulse_n vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ taper of about four from the NAND
xdrive2p drive2 drive1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=16 $ drive2 rise sets the gate fall
xdrive2n drive2 drive1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ skewed up for the gate rise path

* Last driver stage
xlastp gate drive2 vdd vdd sg13_lv_pmos w=110u l=0.13u ng=55 $ gate rise under 30 ps into the ring footers
xlastn gate drive2 vss vss sg13_lv_nmos w=50u l=0.13u ng=25 $ gate fall under 25 ps into the ring footers

* Wire estimates
xwire1 trig_n vss cparasitic c=2f
xwire2 trig_buf vss cparasitic c=2f
xwire3 entry vss cparasitic c=1f
xwire4 chain1 vss cparasitic c=1f
xwire5 chain2 vss cparasitic c=1f
xwire6 chain3 vss cparasitic c=1f
xwire7 sharp1 vss cparasitic c=1f
xwire8 sharp2 vss cparasitic c=1f
xwire9 late vss cparasitic c=2f
xwire10 late_n vss cparasitic c=1f
xwire11 pulse_n vss cparasitic c=2f
xwire12 drive1 vss cparasitic c=4f
xwire13 drive2 vss cparasitic c=10f
xwire14 plate0 vss cparasitic c=0.5f
xwire15 plate1 vss cparasitic c=0.5f
xwire16 plate2 vss cparasitic c=0.5f
xwire17 ready vss cparasitic c=2f

.ends glitch_gen
