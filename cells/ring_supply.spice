* Regulated ring supply

.subckt ring_supply rtrim0 rtrim1 rtrim2 ready vring vdd vss
xloop rtrim0 rtrim1 rtrim2 ready vring vring vdd vss ring_supply_loop
.ends ring_supply

* The loop is a subcircuit of its own so that a testbench can break it at sense, which
* feeds both the feedback divider and the reference. Both paths close through vring.
.subckt ring_supply_loop rtrim0 rtrim1 rtrim2 ready vring sense vdd vss

* PTAT current
* The reference runs from the regulated rail, so its supply rejection only has to hold
* against the few millivolts that vring moves. The mirror devices are large, because a 1%
* copy error moves vring by about 1%.
xmp1 bias_p bias_p sense sense sg13_lv_pmos w=40u l=4u ng=8   ; W/L 10 keeps 1.4 uA near weak inversion, 160 um2 for matching
xr1 sense ptat_source vss rsil w=0.5u l=510u b=9   ; 70 kohm, 1.4 uA from nUT ln 8
xmp2 bias_n bias_p ptat_source ptat_source sg13_lv_pmos w=320u l=4u ng=64   ; eight times xmp1, own well
xmn1 bias_p bias_n vss vss sg13_lv_nmos w=8u l=16u ng=4   ; long, its drain sits 0.3 V above xmn2
xmn2 bias_n bias_n vss vss sg13_lv_nmos w=8u l=16u ng=4   ; Vgs under 0.4 V leaves headroom at ss, -40 C
xcbias sense bias_p cap_cmim w=20u l=20u   ; holds the mirror gates to sense above 1 MHz

* Reference start
* A weak pull-up lifts kick while the mirror carries no current, and the stacked pair then
* pulls bias_p down. The stack keeps its leakage under 1 nA at ff, 125 C.
xmn3 kick bias_n vss vss sg13_lv_nmos w=8u l=16u ng=4   ; copy of xmn2, holds kick near vss once running
xmpk kick vss sense sense sg13_lv_pmos w=0.5u l=40u ng=1   ; 0.15 uA, a tenth of the mirror current
xmns1 bias_p kick kick_stack vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; short for a high threshold
xmns2 kick_stack kick vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; second of the stacked pair, 3 pA at typ once running

* Reference voltage
* vref is an NMOS diode voltage plus the PTAT drop on xr2. The diode is a weak-inversion
* NMOS because its Vgs bends less over temperature than a PMOS diode.
xmp4 vref bias_p sense sense sg13_lv_pmos w=40u l=4u ng=8   ; copy of xmp1 at a similar drain voltage
xr2 vref ctat vss rsil w=0.5u l=1440u b=9   ; 198 kohm, ratio to xr1 tilts vring slightly down with temperature
xmn5 ctat ctat vss vss sg13_lv_nmos w=4u l=0.3u ng=1   ; weak inversion at 1.4 uA
xcref vref vss cap_cmim w=30u l=30u   ; 1.35 pF, filters vref and its coupling from sense

* Feedback divider and level code
* Each code bit opens a PMOS that otherwise shorts its segment at the top of the divider,
* so a higher code adds resistance above the feedback tap and raises vring. The switches
* sit near vring with their gates at vss or vdd, and carry the divider's few microamps.
xrcode4 sense code4 vss rsil w=0.5u l=316.8u b=9   ; 43.4 kohm, four code steps
xrcode2 code4 code2 vss rsil w=0.5u l=158.4u b=9   ; 21.7 kohm
xrcode1 code2 code1 vss rsil w=0.5u l=79.2u b=9   ; 10.9 kohm, a 3% step, since vref also rises with vring
xswitch4 sense rtrim2 code4 sense sg13_lv_pmos w=8u l=0.13u ng=2   ; about 0.5 kohm on, under 0.2% of the divider
xswitch2 code4 rtrim1 code2 sense sg13_lv_pmos w=8u l=0.13u ng=2   ; as xswitch4
xswitch1 code2 rtrim0 code1 sense sg13_lv_pmos w=8u l=0.13u ng=2   ; as xswitch4
xrtop code1 window_high vss rsil w=0.5u l=1200u b=9   ; 164 kohm, code 0 sits 1.5% under the revision 2 level
xrwindow_high window_high feedback vss rsil w=0.5u l=81u b=3   ; 4.4 kohm, 2% of the bottom leg
xrwindow_low feedback window_low vss rsil w=0.5u l=81u b=3   ; matched to xrwindow_high
xrbot window_low vss vss rsil w=0.5u l=1587.6u b=9   ; 222 kohm with xrwindow_low, 2.3 uA; 1.2 times the first cut's length saves about 0.4 uA at fast_hot
xctop sense feedback cap_cmim w=26u l=26u   ; 1.0 pF
xcbot feedback vss cap_cmim w=20u l=20u   ; 0.6 pF, the input gate adds 0.4 pF

* Error amplifier
* The input pair is cascoded from sense, because in weak inversion even 4 um NMOS show
* strong DIBL. The short loads then set the gain, and with it the crossover under the
* train's load, where the phase margin is thinnest.
xmt tail bias_n vss vss sg13_lv_nmos w=8u l=4u ng=4   ; 3.2 uA at typ, a quarter of xmn2's length for 2.7 times its current
xmi1 mirror_cascode feedback tail vss sg13_lv_nmos w=8u l=4u ng=2   ; 1.6 uA each at typ, 32 um2 each for matching
xmi2 gain_cascode vref tail vss sg13_lv_nmos w=8u l=4u ng=2   ; matched to xmi1
xmc1 mirror sense mirror_cascode vss sg13_lv_nmos w=1u l=0.5u ng=1   ; narrow, little capacitance on gain
xmc2 gain sense gain_cascode vss sg13_lv_nmos w=1u l=0.5u ng=1   ; matched to xmc1
xml1 mirror mirror vdd vdd sg13_lv_pmos w=1u l=0.35u ng=1   ; short, sets the loop gain
xml2 gain mirror vdd vdd sg13_lv_pmos w=1u l=0.35u ng=1   ; matched to xml1

* Gate driver
* The pass gate hangs on a diode that carries a 36th of the pass current, so its pole
* follows the load and the amplifier sees only xmbp. The chain's leakage at ff, 125 C
* is multiplied by 36 in the pass device, hence the long NMOS and the 0.5 um xmbp.
xmbp follow gain vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1   ; 0.23 uA at typ, the only load that the amplifier's output sees
xmbn follow follow vss vss sg13_lv_nmos w=1u l=2u ng=1   ; long diode for follow, 0.23 uA at typ
xmbm drive follow vss vss sg13_lv_nmos w=1u l=2u ng=1   ; copy of xmbn, 0.32 uA at typ into the pass diode
xmbd drive drive vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; half a pass finger

* Loop start
* detect holds the pass device on until sense is up and the reference carries current,
* because the amplifier has no valid vref before that.
xmdp detect sense vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1   ; weak, under 0.1 uA once released
xmdn detect sense detect_stack vss sg13_lv_nmos w=1u l=0.5u ng=1   ; 0.2 nA at typ once sense is up
xmdr detect_stack bias_n vss vss sg13_lv_nmos w=8u l=16u ng=4   ; copy of xmn2
xmsd drive detect vss vss sg13_lv_nmos w=2u l=0.13u ng=1   ; overrides the amplifier at power-up

* Ready window
* window_high and window_low sit 2% above and below the feedback tap, so each comparator
* flips where vring leaves the 2% band around the level that vref sets.
xmch_tail ch_tail bias_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1   ; a sixteenth of xmn2, about 0.09 uA
xmch1 ch_mirror window_high ch_tail vss sg13_lv_nmos w=4u l=4u ng=1   ; 16 um2 for an offset well under the 10 mV band
xmch2 above_low vref ch_tail vss sg13_lv_nmos w=4u l=4u ng=1   ; matched to xmch1
xmchl1 ch_mirror ch_mirror vdd vdd sg13_lv_pmos w=2u l=8u ng=1   ; long load, 0.04 uA at typ
xmchl2 above_low ch_mirror vdd vdd sg13_lv_pmos w=2u l=8u ng=1   ; matched to xmchl1
xmcl_tail cl_tail bias_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1   ; as xmch_tail
xmcl1 cl_mirror vref cl_tail vss sg13_lv_nmos w=4u l=4u ng=1   ; as xmch1
xmcl2 below_high window_low cl_tail vss sg13_lv_nmos w=4u l=4u ng=1   ; as xmch1
xmcll1 cl_mirror cl_mirror vdd vdd sg13_lv_pmos w=2u l=8u ng=1   ; as xmchl1
xmcll2 below_high cl_mirror vdd vdd sg13_lv_pmos w=2u l=8u ng=1   ; as xmchl1

* Ready timer
* Any of the four conditions pulls wait to vdd: vring under the band, vring over it, the
* start-up override on, or the sink on (sink_gate already low enough to turn on a PMOS
* from vdd is before the sink itself turns on). Once all four hold, 0.09 uA discharges the
* 0.5 pF, and ready rises about 3 us later. The capacitor goes to vdd, so wait starts high
* at power-up before the bias exists.
xmrp released detect vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmrn released detect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmwl wait above_low vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1   ; long for a leakage far under 0.09 uA at ff, 125 C
xmwh wait below_high vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xmwd wait released vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xmws wait sink_gate vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1
xmwi wait bias_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1   ; about 0.09 uA
xcwait vdd wait cap_cmim w=18u l=18u   ; 0.49 pF

* Ready output
xmo1p ready_1 wait vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1   ; long, wait ramps slowly through its threshold
xmo1n ready_1 wait vss vss sg13_lv_nmos w=0.5u l=1u ng=1
xmo2p ready_2 ready_1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmo2n ready_2 ready_1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmo3p ready ready_2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmo3n ready ready_2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Pass device
xpass vring drive vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18   ; 80 uA of train load at 70 mV dropout, ss, -40 C

* Sink
* The pass device can only source, so a rail above its level falls only as fast as its idle
* load of about 10 uA discharges the 454 pF. At power-up on 1.32 V vring follows vdd while the
* reference starts, and it took 20 to 25 us to come down at ss and at ff with wcs passives.
* A one-finger replica of the pass device senses its current, and once that is under about
* 1.6 uA, below the idle load of the divider and the reference, sink_gate falls and a PMOS
* pulls vring down. In regulation sink_gate sits near vdd and the sink is off.
xmsr sink_gate drive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; one of the pass device's 18 fingers
xmsi sink_gate bias_n vss vss sg13_lv_nmos w=0.5u l=16u ng=1   ; a sixteenth of xmn2, about 0.09 uA
xmsk vss sink_gate vring vring sg13_lv_pmos w=1u l=0.13u ng=1   ; about 200 uA with its gate low: 1.32 V to 0.85 V in 1.5 us (ff, wcs, -40 C)

* Decoupling
* Each burst takes up to 3.9 pC from vring within 1 ns, which the loop cannot follow.
* PMOS in inversion gives 12.5 fF/um2 at a sixth of the NMOS gate leakage. L is 2 um to
* keep the channel time constant near 0.1 ns. The MIM plate is placed over the MOS decap.
xdecap1 vring vss vring vring sg13_lv_pmos w=4000u l=2u ng=400   ; 100 pF each, 400 pF in all
xdecap2 vring vss vring vring sg13_lv_pmos w=4000u l=2u ng=400
xdecap3 vring vss vring vring sg13_lv_pmos w=4000u l=2u ng=400
xdecap4 vring vss vring vring sg13_lv_pmos w=4000u l=2u ng=400
xdecap_mim vring vss cap_cmim w=190u l=190u   ; 54 pF over the same area

* Wire loads
xwire_vref vref vss cparasitic c=5f
xwire_feedback feedback vss cparasitic c=5f
xwire_wait wait vss cparasitic c=2f
xwire_ready ready vss cparasitic c=5f
xwire_drive drive vss cparasitic c=8f
xwire_gain gain vss cparasitic c=2f
xwire_sink sink_gate vss cparasitic c=2f
xwire_bias bias_n vss cparasitic c=5f
xwire_vring vring vss cparasitic c=100f   ; strap across the decap to the core

.ends ring_supply_loop
