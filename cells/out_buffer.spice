* Three-phase gated cascode buffer

.subckt out_buffer in1 in2 in3 gate drain vring vdd vss

* Phase paths
* The three paths are identical, so their drain currents cancel at the ring frequency
* and its second harmonic and add at the third.
xpath1 in1 enable drain vring vdd vss buffer_path
xpath2 in2 enable drain vring vdd vss buffer_path
xpath3 in3 enable drain vring vdd vss buffer_path

* Switch delay
* The switches close once every phase has made its first transition. With the first sizes
* enable rose 555 ps after the gate at slow_hot on the drawn core, against 184 ps for the
* ring's third node, which left a third of the gate to build the burst.
xd1p delay1 gate vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; 1 um took 161 ps into the drawn wire at slow_hot
xd1n delay1 gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; half the PMOS
xd2p delayed delay1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6   ; drives 44 um of NAND gate, rising soon after the ring's third node first moves
xd2n delayed delay1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3   ; half the PMOS

* Gate AND delayed gate
xnap enable_b gate vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6   ; fast enable_b rise when the gate falls
xnbp enable_b delayed vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6   ; as xnap
xnan enable_b gate stack vss sg13_lv_nmos w=32u l=0.13u ng=16   ; series pair, 16 um took 121 ps into the driver at slow_hot
xnbn stack delayed vss vss sg13_lv_nmos w=32u l=0.13u ng=16   ; as xnan, the other half of the series pair

* Switch driver
* The driver runs on vring, so the switches see the same gate level at every supply. Its
* pull-down goes through a resistor, so the switches open over about one ring period
* (enable 90% to 10% in 525 ps at typ, 374 ps at fast_cold, 881 ps at slow_hot). Opened
* at once, the drain current's DC part stops in L1 and kicks the filter at its own frequency.
xep enable enable_b vring vring sg13_lv_pmos w=48u l=0.13u ng=16   ; about 60 ps rise into 120 um of switch gate
xen enable enable_b pull vss sg13_lv_nmos w=32u l=0.13u ng=16   ; two thirds of xep, its fall slowed by xrpull
xrpull pull vss vss rsil w=0.5u l=70u   ; 0.96 kohm at typ, sets the opening time with the switch gates

.ends out_buffer

.subckt buffer_path in enable drain vring vdd vss

* Squarers
* Both run on vring with the ring stage's ratio, so they trip at the middle of the swing
* and keep the duty near 50%.
xs1p square1 in vring vring sg13_lv_pmos w=9u l=0.13u ng=3   ; fan-out of four into the second squarer
xs1n square1 in vss vss sg13_lv_nmos w=6u l=0.13u ng=3   ; two thirds of the PMOS, the ring stage's ratio
xs2p square2 square1 vring vring sg13_lv_pmos w=36u l=0.13u ng=12   ; edges near 30 ps into the amplifier gate
xs2n square2 square1 vss vss sg13_lv_nmos w=24u l=0.13u ng=12   ; two thirds of the PMOS, the ring stage's ratio

* Cascode, amplifier and switch
* The cascode holds the amplifier and switch near 1.1 V while the drain swings to 2.0 V at
* fast_cold. A thick-oxide cascode with its gate at vdd gave 0.065 Vpp at slow_hot, since
* it carries about an eighth of this device's current at that gate voltage.
xcascode drain vdd mid vss sg13_lv_nmos w=48u l=0.13u ng=24   ; wider than the amplifier for a lower gate-source drop
xamp mid square2 source vss sg13_lv_nmos w=40u l=0.13u ng=20   ; sets the burst amplitude, 0.246 Vpp at slow_hot
xswitch source enable vss vss sg13_lv_nmos w=40u l=0.13u ng=20   ; same as the amplifier, keeps it off at idle

* Source hold
* The switch's gate pulls the floating source below vss as it opens (-0.136 V at typ
* without this plate, -0.064 V with it). A larger plate adds a bump after the burst, when
* the ring's idle pattern turns an amplifier on and the plate charges from the drain.
xhold source vss cap_cmim w=7.3u l=7.3u   ; 80 fF

.ends buffer_path
