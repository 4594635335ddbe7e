* Three-phase gated common-source buffer

.subckt out_buffer in1 in2 in3 gate drain vring vdd vss

* Phase paths
* The three paths are identical, so their drain currents cancel at the ring frequency
* and its second harmonic and add at the third.
xpath1 in1 enable drain vring vss buffer_path
xpath2 in2 enable drain vring vss buffer_path
xpath3 in3 enable drain vring vss buffer_path

* Switch delay
* The switches close about half a ring period after the gate, once every phase has made
* its first transition, and open with the gate. Left on after the footer opens, three
* devices would give a DC step and a closing kick in 4.9 to 5.9 GHz.
xd1p delay1 gate vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; small load on the gate net
xd1n delay1 gate vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2p delayed delay1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; drives 28 um of NAND gate
xd2n delayed delay1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* Gate AND delayed gate
xnap enable_b gate vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6   ; fast enable_b rise when the gate falls
xnbp enable_b delayed vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xnan enable_b gate stack vss sg13_lv_nmos w=16u l=0.13u ng=8   ; series pair, a fan-out of three into the driver
xnbn stack delayed vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* Switch driver
* The driver runs on vring, so the switches see the same gate level at every supply.
xep enable enable_b vring vring sg13_lv_pmos w=48u l=0.13u ng=16   ; about 40 ps into 144 um of switch gate and its wire
xen enable enable_b vss vss sg13_lv_nmos w=32u l=0.13u ng=16   ; opens the switches soon after the gate falls, before the ring stops

.ends out_buffer

.subckt buffer_path in enable drain vring vss

* Squarers
* Both run on vring with the ring stage's ratio, so they trip at the middle of the swing
* and keep the duty near 50%.
xs1p square1 in vring vring sg13_lv_pmos w=9u l=0.13u ng=3   ; fan-out of four into the second squarer
xs1n square1 in vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xs2p square2 square1 vring vring sg13_lv_pmos w=36u l=0.13u ng=12   ; edges near 30 ps into the amplifier gate
xs2n square2 square1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12

* Amplifier and switch
xamp drain square2 source vss sg13_lv_nmos w=48u l=0.13u ng=24   ; sets the burst amplitude, wider detunes the filter with its drain
xswitch source enable vss vss sg13_lv_nmos w=48u l=0.13u ng=24   ; same as the amplifier, keeps it off at idle

.ends buffer_path
