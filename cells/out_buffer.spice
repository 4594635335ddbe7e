* Gated common-source buffer

.subckt out_buffer in gate drain vdd vss

* Output device
xamp drain in source vss sg13_lv_nmos w=16u l=0.13u ng=8   ; sets the burst amplitude

* Source switch
* The switch, not the gate level, keeps the buffer off between bursts, since in idles at vdd.
xswitch source switch_on vss vss sg13_lv_nmos w=32u l=0.13u ng=8   ; twice the output device, so it costs little headroom

* Switch delay
* Two inverters close the switch after the ring nodes have fallen to their trip point.
* Closed together with the footer, the output device would carry several times its mean
* current while n3 is still near vdd and ring the filter at its own frequency.
xdp1 delayed_b gate vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1   ; small load on the gate net
xdn1 delayed_b gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; small load on the gate net
xdp2 switch_on delayed_b vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2   ; drives 32 um of switch gate
xdn2 switch_on delayed_b vss vss sg13_lv_nmos w=8u l=0.13u ng=2   ; fast turn-off of the switch

* Wire loads
xwires source vss cparasitic c=5f   ; switch to output device
xwired delayed_b vss cparasitic c=2f   ; local
xwireo switch_on vss cparasitic c=4f   ; run to the switch gate

.ends out_buffer
