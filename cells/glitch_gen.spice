* Glitch generator
.subckt glitch_gen trig wtrim0 wtrim1 gate vdd vss

* Input buffer
* A single inverter would put the pulse on the falling trigger edge, so the
* trigger is buffered by an inverter pair.
xin1p trig_n trig vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ small load on the 50 ohm trigger line
xin1n trig_n trig vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ half the PMOS for a centred threshold
xin2p trig_buf trig_n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the NAND input and the chain
xin2n trig_buf trig_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ fast rise of trig_buf starts the pulse

* Delay chain
xchain1p chain1 trig_buf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ weak stage, delay set by node capacitance
xchain1n chain1 trig_buf vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sets the chain1 fall that the trim stretches
xchain2p chain2 chain1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ sets the chain2 rise that the trim stretches
xchain2n chain2 chain1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same inverter as the other chain stages
xchain3p chain_out chain2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same inverter as the other chain stages
xchain3n chain_out chain2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ sets the chain_out fall that ends the pulse

* Fixed chain loads
xload1 chain1 vss cap_cmim w=1.37u l=1.37u $ trims code 0 to 0.35 ns at typ
xload2 chain2 vss cap_cmim w=1.37u l=1.37u $ trims code 0 to 0.35 ns at typ
xload3 chain_out vss cap_cmim w=1.37u l=1.37u $ trims code 0 to 0.35 ns at typ

* Trim bit 0
* chain1 idles high and falls first, so its switch is a PMOS to vdd. The off
* plate then sits at vdd and only moves down with the node.
xtrim0 chain1 plate0 cap_cmim w=2.74u l=2.74u $ adds 0.05 ns at typ
xswitch0 plate0 wtrim0_n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ on-resistance well below the chain edge time
xinvert0p wtrim0_n wtrim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ static, minimum useful size
xinvert0n wtrim0_n wtrim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum useful size

* Trim bit 1
* chain2 idles low and rises first, so its switch is an NMOS to vss.
xtrim1 chain2 plate1 cap_cmim w=3.56u l=3.56u $ adds 0.10 ns at typ
xswitch1 plate1 wtrim1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ on-resistance well below the chain edge time

* Edge NAND
xnandap pulse_n trig_buf vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ restores pulse_n after a short trigger
xnandbp pulse_n chain_out vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ pulse_n rise ends the gate pulse
xnandan pulse_n trig_buf nand_stack vss sg13_lv_nmos w=6u l=0.13u ng=3 $ series pair, fast pulse_n fall into drive1
xnandbn nand_stack chain_out vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ series pair, fast pulse_n fall into drive1

* Driver stages 1 and 2
xdrive1p drive1 pulse_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ skewed up for the gate rise path
xdrive1n drive1 pulse_n vss vss sg13_lv_nmos w=6u l=0.13u ng=3 $ taper of about four from the NAND
xdrive2p drive2 drive1 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14 $ drive2 rise sets the gate fall
xdrive2n drive2 drive1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12 $ skewed up for the gate rise path

* Last driver stage
xlastp gate drive2 vdd vdd sg13_lv_pmos w=110u l=0.13u ng=55 $ gate rise under 30 ps into the ring footer
xlastn gate drive2 vss vss sg13_lv_nmos w=40u l=0.13u ng=20 $ gate fall under 30 ps into the ring footer

* Wire estimates
xwire1 trig_n vss cparasitic c=1f
xwire2 trig_buf vss cparasitic c=3f
xwire3 chain1 vss cparasitic c=1f
xwire4 chain2 vss cparasitic c=1f
xwire5 chain_out vss cparasitic c=1f
xwire6 pulse_n vss cparasitic c=2f
xwire7 drive1 vss cparasitic c=4f
xwire8 drive2 vss cparasitic c=10f
xwire9 plate0 vss cparasitic c=0.5f
xwire10 plate1 vss cparasitic c=0.5f

.ends glitch_gen
