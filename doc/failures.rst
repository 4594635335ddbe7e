Design failures
===============

Each failure met while designing is kept here with its cause and its fix. A figure names
the run that made it. Runs named as scratch runs were made outside the project while
sizing and are not kept.

Ring speed floor at the slow process
------------------------------------

The three-stage ring runs at 5.94 GHz at code 0 on the slow process at 1.2 V and 27 C, and
at 4.62 GHz at slow_hot with the code held (``make ring``). The specification asks for an
output peak of at least 6.5 GHz at every corner, so the slow corners lack about 40% of
speed. The cause is the kit's inverter delay with a self-loaded stage. The next gate and
the stage's own drains are 223 fF of the 301 fF node budget at typ, and they scale with
the stage width, so a wider stage is no faster.

These attempts were scratch runs of the bare ring at the slow process, 1.2 V and 27 C:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - NMOS/PMOS widths and rsil length traded against each other: 40/60 um with 280 um
       (gm R 13.1 at slow_cold), 60/90 um with 180 um (12.6), 100/150 um with 110 um (11.7),
       50/75 um with 120 um (6.4), 60/60 um with 220 um (11.4), 50/100 um with 200 um (12.2)
     - 6.4 to 6.9 GHz for every sizing
   * - 2
     - PMOS to NMOS width ratio from 1 to 2
     - within the same 6.4 to 6.9 GHz
   * - 3
     - Footer from 150 um to 300 um, with more fingers
     - within the same 6.4 to 6.9 GHz

No sizing that keeps gm R at 12 at slow_cold reaches 6.5 GHz at slow_hot. The rows vpp,
wlan_rejection and startup stay open at the slow corners with their figures, and a
faster ring needs another topology.

Start-up at the slow corners
----------------------------

The ring nodes reach 80% of their settled swing 1158 ps after the gate at slow_cold and
479 ps at slow_hot, against 300 ps (startup bench in ``signoff run``). At slow_cold the
trip point sits near both thresholds, and gm R is 12.9, so the growth is slow. The gate
pulse of width code 0 is 0.57 ns at slow_cold (pulse bench), so the burst ends before the ring has
started. rfout then swings 5 mV and the burst counter finds no burst.

A kick capacitor from the gate net to one ring node gives the ring a large start imbalance.
It shortens start-up, but the faster start widens the burst spectrum and the extra load
slows the ring, so the rejection at typ falls under its limit. These attempts were made in
scratch copies of the project with ``signoff sim`` (startup and pulse benches, no
mismatch):

.. list-table::
   :header-rows: 1

   * - Kick
     - Start-up typ, slow_hot, slow_cold (ps)
     - Pulse at typ: vpp, peak, rejection
   * - none
     - 294, 479, 1158
     - 0.368 V, 7.65 GHz, 12.1 dB
   * - 40 fF to n3
     - 185, 295, 373
     - 0.330 V, 7.36 GHz, 9.0 dB
   * - 80 fF to n3
     - 169, 231, 243
     - 0.295 V, 6.84 GHz, 4.1 dB
   * - 40 fF to n1
     - 206, not run, 370
     - 0.259 V, 7.17 GHz, 5.5 dB
   * - 80 fF to n1
     - 167, not run, 240
     - 0.282 V, 7.22 GHz, 5.7 dB

With 80 fF on n3 the slow corners still give under 0.1 V (0.085 V at slow_hot, 0.097 V at
slow_cold), because the held ring runs at about 4.6 GHz there. No kick is fitted, and the
startup row stays open at the slow corners.

Trim bank of 1.5 to 1
---------------------

A bank of 35.3 fF units with 15, 30 and 60 um PMOS switches spanned 1.50 at tt with steps
of at most 6.7%. Every off unit still loads its node through its switch, so the bank
added 50 fF to each node at code 0. The ring then ran at 6.56 GHz at code 0 at tt instead
of 7.32 GHz, start-up at typ rose from 289 ps to 321 ps, and vpp at typ fell to 0.078 V
(ring bench and pulse bench at typ, on the earlier bank). Because code 0 at tt already
lies below the frequency target, only the fast process needs trim. The bank was resized to
9.8 fF units with 4, 8 and 16 um switches, which spans 1.12 to 1.16 in steps of at most
2.3% and reaches the target at the fast process (``make ring``).

Transmission zero in the shaping filter
---------------------------------------

An inductor across the coupling capacitor was the planned remedy for rejection. A bare
inductor closes a DC path from vdd through L1, the inductor and L2 to vss. The branch was
therefore built as Lz 4.91 nH in series with Cz 0.57 pF across a coupling capacitor raised
to 0.256 pF. It drew no DC current (4e-9 uA), its zero sat at 5.42 GHz and its series
resonance at 2.99 GHz, outside 0.96 to 1.61 GHz. In the pulse bench at typ it halved the
output (0.175 V against 0.368 V for the plain filter), and the output peak jumped between
two lobes as the code moved (7.30 GHz at code 4, 8.49 GHz at code 5). It also cannot help
slow_hot, where the ring itself runs at 4.6 GHz. The plain coupled filter is used, and the
rule for any branch across the coupling capacitor is written in the cell.

Floating ground in a subcircuit
-------------------------------

Early scratch runs of the ring tied the device bulks to ``vss`` inside a subcircuit whose
ports did not include it. ngspice made ``vss`` a local floating node, and those runs gave
wrong frequencies. Every cell now has vdd and vss as ports, and the frequencies above come from runs
made after that fix.

Revision 2: the held pattern and a shared footer
------------------------------------------------

The first revision 2 ring had one footer for the three stage NMOS. At idle n1 sat at
0.70 V instead of vring and n2 at 0.12 V, because the stage NMOS of n1 and n2 are both on
at idle and joined n1 to n2 through the shared source node, so the n1 holder fought the n2
holder (scratch run of the ring at tt, 1.0 V, 27 C). Each stage now has its own footer, and
the held pattern reaches the rails.

Revision 2: rsil length against ring speed
------------------------------------------

With 12 um and 18 um stages, a 600 um rsil slowed ss code 0 to 2.19 GHz and a 300 um one
gave 2.62 GHz (scratch runs at 1.0 V, 27 C). The resistor's own capacitance loads the node
more than its current does. A 200 um rsil ran faster but swung only 0.78 V and moved -10%
at -40 C, because the colder, lower resistance takes more of the stage current. Stages of
16 um and 24 um with 350 um gave ss 2.72 to 2.88 GHz over temperature. The pulse runs then
showed the slow corners' peak at 7.6 to 7.8 GHz and only 9.4 to 12 dB of rejection at
slow_cold, so the stages went to 20 um and 30 um with 280 um (ss code 0 2.82 GHz,
``make ring_vring``), which lifted slow_cold to 8.35 GHz and 17.8 dB in the same scratch
bench.

Revision 2: late and slow buffer switches
-----------------------------------------

The first switch delay was four small inverters with 6 fF cap_cmim loads and a NAND with
2 um PMOS. The switches closed 400 ps after the gate at ss, 125 C, and opened 230 ps after
it fell, so the three devices still conducted after the footers had opened and kicked the
drain at the end of the burst (scratch pulse runs on the core with an ideal vring). The
delay is now two inverters, the NAND has 8 um devices and the switch driver 24 um and
16 um, which closes the switches about 250 ps after the gate at ss, 125 C and opens them
within 60 ps of its fall.

Revision 2: squarer strength and fan-out
----------------------------------------

Squarers of 3 um and 2 um, then 12 um and 8 um, into 32 um amplifiers gave nearly sinusoidal
amplifier gates (100 ps edges at a 357 ps period) and only 0.14 V at ss, because a slow
phase carries little third harmonic. Second squarers of 24 um and 16 um fixed that. Raising
the amplifiers to 48 um with the first squarer left at 6 um and 4 um (a fan-out of six)
broke the cancellation: the drain carried its largest line at 5.2 GHz, twice the ring, and
slow_hot gave 0.10 V and 2.8 dB of rejection. With the first squarer at 9 um and 6 um
(fan-out of four) the same corner gave 0.315 V and 17.1 dB. The squarers keep a fan-out of
four.

Amplitude spread between corners
--------------------------------

The output amplitude spreads about 2.2 between slow_hot and fast_cold, against the plan's
1.5. Three ways of setting the buffer current were simulated on the core with an ideal
vring and the codes held (scratch runs, 0.9 ns gate):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Switch gate
     - Vpp slow_hot, slow_cold, fast_cold, fast_hot (V)
     - Spread
   * - 1
     - a mirror of an ideal 0.6 mA reference, 1 to 8
     - 0.219, 0.202, 0.382, 0.311
     - 1.89
   * - 2
     - a fixed 0.8 V
     - 0.194, 0.115, 0.362, 0.315
     - 3.1
   * - 3
     - vring, from the switch driver
     - 0.219, 0.219, 0.486, 0.358
     - 2.2

A fixed gate voltage is worse, because the threshold then sets the current. A current
mirror narrows the spread but does not reach 1.5, since the filter and the burst length
also move between corners, and it costs its reference current at idle: 0.6 mA against an
idle limit of 50 uA, or a mirror ratio of several hundred. The switch driver runs on vring
(attempt 3), and the spread is recorded with each run in the README.

Revision 2: the ring_vring window
---------------------------------

The first ring_vring bench took frequency and duty from a 2 ns window of a 3 ns gate, which
held only three rising edges of tt code 7 at -40 C and 0.95 V (1.56 GHz), so the bench
stopped. The measured gate is now 4 ns long.

Revision 2: run time of the trim search
---------------------------------------

A pulse bench run with every code searched at a 2 ps step took 9 minutes at typ on the
schematic, and a single 54 ns transient of the extracted core took 342 s, which would
have put CI far over its time. A 400 ps step alone took 61 s but read vpp 1.8% low and
the duration 1.5% long, because Gear damps the 8 GHz ringing at about ten steps a period,
and reltol=1e-3 read vpp 20% low. With trtol=1 and a 400 ps limit the truncation error
sets the step: 66 s, with vpp 0.2925 V against 0.2923 V, rejection 20.38 dB against
20.41 dB and the same start-up within 0.2 ps (scratch transients of the extracted core at
typ). Every run now uses that, and the frequency search then bisected the eight codes. KLU
solves the same transient in 33 s instead of 82 s with identical figures, so the trim
benches select it (noise analyses keep Sparse, because KLU breaks .noise). Once every
process sat at frequency code 0 or 1 and width code 0, the frequency search was changed to
start at code 0, whose run at the chosen width the width search has already made, and to
walk up while the distance falls, and the width search to walk from code 0. That gives the
same codes with one to four transients in place of five to six. ``signoff sim
signoff/agrip.toml pulse --corner fast_cold`` on 2026-12-23, with the frequency search
changed and the width search still from code 1, found the same codes and figures as before
in 4.2 minutes.

Revision 2: glitch_gen width span
---------------------------------

One vring chain stage measured 671 ps (ss), 459 ps (tt) and 312 ps (ff) at 27 C, a spread
of 1.46 each way, and the whole cell spread 1.36 to 1.42. With width codes of 0.72 to
1.18 ns at typ, ss code 0 would have been about 0.99 ns, past the 0.85 ns target (glitch
bench, first sizing: 0.761, 0.953, 1.017 and 1.218 ns at typ). The fixed loads went down
and the trim loads up, to 0.63, 0.86, 0.97 and 1.21 ns at typ, which puts the chosen code
at 0.850 to 0.861 ns on ss, tt and ff at 1.2 V and 27 C.

Revision 2: off plates lifted by gate leakage
---------------------------------------------

At fast_cold the off plate of glitch_gen's bit 0 read 1.16 V at the operating point and
1.20 V at its peak, over vring (1.00 V). Its PMOS switch gate was held at vdd (1.32 V),
above the vring source, and gate leakage charged the floating plate until the junction to
the well conducted (an operating point of the switch alone gave 1.161 V at ff, -40 C with
the gate at 1.32 V and 1.000 V with it at vring). That switch gate is now driven from a
vring inverter, and the plate peaks at 1.038 V. The ring's high banks had the same fault
and the same fix.

Revision 2: gate edge against the footer load
---------------------------------------------

When the footers grew from three of 32 um to three of 40 um, the gate fall at typ rose from
24.3 ps to 25.7 ps (glitch bench). The last driver NMOS went from 40 um to 50 um and the
second driver PMOS from 28 um to 32 um, which gives 22.1 ps rise and 22.8 ps fall, and the
chain's fixed loads were adjusted to win back the width that this cost.

Drawing the core
----------------

These faults were met while drawing pulse_core with ``layout/pulse_core.py``. Each was
found by the kit's DRC or by LVS in ``signoff run signoff/pulse_core.toml --only
drc,lvs,pex``, or by the placement itself, and is fixed in the script.

- ``pya.DTrans(x, y)`` with integer arguments selects a rotation and a mirror, so every
  PCell landed at the origin. Placements use ``DTrans(DVector(x, y))``.
- Without KLAYOUT_PATH, ``create_cell`` returns None without an error. The script stops
  with a message, and the Makefile sets the variable.
- rsil PCells at a 1.0 um pitch broke EXTB.b (0.14 um between EXTBlock shapes against
  0.31 um). At a 0.7 um pitch the EXTBlocks merge.
- Metal1 pads on each gate contact stood 0.15 um from the column tops (357 M1.b errors).
  The gate strips carry the contacts without pads.
- No single via pad size serves both cases: 0.29 um pads fail the Metal2 area rule when
  they stand alone, and 0.39 um pads fail spacing between risers at a 0.5 um pitch. The
  script uses two sizes.
- Tap rails 0.6 um tall in a 1.0 um ring left the switch's vss columns 0.3 um short, an
  open that LVS reported as 112 NMOS groups against 39.
- The amplifier and switch source columns were joined only in pairs, so each finger had a
  net of its own. A Metal1 strap now joins them.
- A moved switch put the node capacitor's vss Metal4 line over a plate line in the low
  bank (LVS: 11 capacitors against 12). The vss line runs on the side away from the plates.
- The driver's output riser crossed the NAND's strap, a tap rail ran into the NAND row,
  and the ``delayed`` wire crossed the gate tracks. The wire now runs on Metal4.
- Sizes 30% wider showed three more slivers (TopMetal1 between the plate sheet and the
  spine, an under-width Metal4 plate line, a resistor stub that missed its via). All are
  fixed, and the wider sizes stay DRC clean.
- pSD gaps under 0.31 um opened between neighbouring PMOS PCells and at the ring corners.
  Each PMOS row and each side of the tap ring gets one pSD box.

The ring nodes carry about 30 fF of wiring each in the extraction, against the 6 fF that
the schematic assumed: the stage's own drain columns, the node spine and riser, the Metal3
track between vss shields, the bank's top plate and crossings of vring. Mirroring the stage
so that each tile's input sits half a tile from its output would save 4 to 5 fF a node; it
was not done, because the stage floorplan would have to be redrawn.

Revision 2: ring_supply
-----------------------

These were met while designing ring_supply with its own bench (``signoff sim
signoff/agrip.toml ring_supply``, the core extracted) and scratch decks of the block.

- Breaking the loop at the divider alone capped the measured loop gain at 14 to 16 dB,
  because the reference also runs from vring. The loop is broken at ``sense``, which feeds
  both.
- A single 40 um PMOS finger gave a source-gate voltage of 470 mV against 298 mV for ten
  fingers of the same total width. Every finger is at most 10 um.
- An NMOS filter capacitor on vref leaked about 0.1 uA at ff, 125 C and bent the
  temperature curve. It is a cap_cmim.
- The rsil divider's own capacitance held the phase margin to 37 degrees at slow_cold and
  1.32 V. Capacitors across the divider in the resistor ratio raised it to 55 degrees.
- A self-cascode NMOS mirror needed vring of at least 0.81 V at fast_hot and was replaced
  by a plain long mirror.
- The operating point has false states, one with vring stuck at 0.29 V, and a fallback
  that returned a non-solution. The idle and ring_supply benches therefore start from a
  supply ramp, the trim benches settle their operating point with the vring tie and refuse
  a rail under 0.6 V, and the ring_supply bench checks the broken loop's operating point
  against the transient idle level.
- The start-up release came before the reference carried current, so slow_hot took
  14.8 us to start. Gating the release on the reference current and shrinking the PTAT pair
  brought it to 6.6 us.
- Driving the pass device through a current mirror made the slow_hot train level -1.93%;
  an amplifier tail that followed the pass current formed a positive local loop; a lag
  network gave 52 degrees under load but 38 at idle; a 24 um pass device cut the phase
  margin to 49.5 degrees at fast_cold. All four were dropped. Doubling the amplifier tail
  raised the loaded phase margin from 20 to 33 degrees for 2.2 uA and was kept.

Two targets of the plan are not met. The level differs between processes (0.986 V on ss,
0.909 V on tt and 0.844 V on ff at 27 C, 0.822 to 1.018 V with the resistor corners
swapped), against about 1.5%. The diode voltage of every MOS device type and length in the
kit moves 7.6% to 9.6% between ss and ff at its 0 K intercept, so a reference of MOS and
rsil alone cannot hold the level across process without trim. The spread runs in the
direction that narrows the ring's own spread (highest on ss), and the frequency trim
absorbs it. The recovery after a burst took 89 to 289 ns against the plan's 50 ns in
that work, and 111 to 346 ns in ``signoff run signoff/agrip.toml`` on 2026-12-23. The
loop's phase margin with a 20 MHz train's mean load of 80 uA was 33 degrees at fast_cold
in a scratch run, while the row, with the decoupling as load and no mean load, reads at
least 48.3 degrees in that sign-off run.

Revision 2: the core on the real ring rail
------------------------------------------

On an ideal 1.00 V rail the extracted core met every row at the five corners (scratch
configuration with an ideal vring: vpp 0.208 V at slow_hot to 0.513 V at fast_cold, peak
7.70 to 8.81 GHz, rejection at least 16.6 dB, duration at most 1.135 ns). On ring_supply's
rail, whose level follows the process (R20), the fast process loses amplitude: at fast_cold
the rail is 0.844 V, the chosen width code gives only 0.75 ns (the next code gives
1.01 ns), the amplifiers see 0.84 V of gate drive, and vpp fell to 0.17 V at fast_cold and
fast_hot. The held peak on ff also moved -6.6% and +10% with temperature, more than on a
1.00 V rail, because the ring's temperature term grows as its rail falls.

Three buffer sizes were simulated on the schematic with the rail set to each process's
ring_supply level (0.984 V on ss, 0.845 V on ff; scratch runs, codes held):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Buffer
     - Vpp slow_hot, fast_cold, fast_hot (V)
   * - 1
     - 48 um amplifiers and switches (as built)
     - 0.205, 0.168, 0.190
   * - 2
     - switches of 96 um
     - 0.213, 0.150, 0.218
   * - 3
     - 64 um amplifiers, 96 um switches, squarers scaled, L1 1.3 nH
     - 0.239, 0.237, 0.234

The extraction took about 20% off every such figure at slow_hot, so none of the three
reaches 0.2 V with margin at every corner. The cause is the rail's process spread, not the
buffer, and the rows stay open with their figures until ring_supply holds its level across
process.

The rail also spreads with mismatch: eight mismatch samples of ring_supply alone at typ
gave vring from 0.831 V to 0.940 V, from the small devices of the reference. Scaling the
reference's mirrors, diode and amplifier up by four in area cut that spread to 0.965 to
0.971 V, but moved the level and its temperature curve (vring fell to 0.70 to 0.85 V at
125 C), so the change was not taken.

Revision 2: ring_supply mismatch
--------------------------------

Eight mismatch samples of ring_supply alone at typ (scratch decks, tt, 27 C, 1.2 V, a
100 kohm load) gave vring from 0.828 V to 0.938 V, a standard deviation of 36 mV. Varying
one device group at a time gave 20 mV from xmp1, 19 mV from xmn1, 18 mV from xmn2, 7.1 mV
from xmp4, 5.5 mV from the diode xmn5, 2.8 mV from the amplifier and 0.3 mV from the
resistors. The mirror of the PTAT core sets the current, and a 1% copy error there moves
vring by about 1%.

The mirror devices (xmp1, xmp2, xmp4 and the NMOS mirror with its copies) were scaled by
four in width and length, which keeps their current density and multiplies their area by
16. The standard deviation fell to 12.0 mV, but vring then fell by 2.5% to 3.1% from -40 to
125 C on every process, because the longer devices changed the slope of the PTAT term.
Lengthening xr2 from 1330 um to 1440 um restored the balance (a span of at most 0.7% over
temperature on ss, tt and ff). The same decks with the final cell give 0.983 V (ss),
0.905 V (tt) and 0.839 V (ff) at 27 C and a standard deviation of 12.1 mV over the eight
samples (-1.97% to +1.97%).

The larger mirror starts more slowly, so vring overshoots to vdd at power-up until the
reference takes over. The ring_supply bench gives a start-up of 17.4 us at fast_cold
against 4.0 us before, inside the row's 20 us. A 36 um pass device replaced the 18 um one,
so that a level near 1.0 V still regulates at vdd 1.08 V on ss at -40 C.

Revision 2: ring_supply level over process
------------------------------------------

The level still follows the process. Scratch decks of ring_supply alone measured the
diode voltage of MOS devices of every type and length against their 0 K intercept. The
shift between ss and ff is at least 12.5% of the intercept (NMOS, 30 um long) and 19.3%
for the 4 um by 0.3 um diode of the cell, and PMOS diodes move 16% to 23%. Every device
with a small shift also has a high intercept, so a diode in the bottom leg of the feedback
divider can not cancel the threshold term without a divider gain of 4 to 6.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Levels at 27 C, ss, tt, ff (V)
     - Result
   * - 20 um by 30 um diode, divider gain 2.56, larger amplifier pair
     - 0.978, 0.942, 0.910
     - phase margin 42.7 degrees at fast_cold, droop 1.11% and line 0.41% at fast_hot,
       start-up 13.7 to 17 us, vring spans -2.2% to +2.0% over temperature
   * - NMOS-ratio PTAT core with a long diode
     - process spread about 5%
     - vring spans +8% to +17% over temperature
   * - diode in deep weak inversion (W/L 10)
     - not kept
     - 57 mV of Vgs at ff, 125 C, and a 9% to 10% span over temperature
   * - 16 um by 1.2 um diode with the scaled mirror
     - 0.842, 0.781, 0.730
     - the same ratio of ss to ff (1.15) as the cell
   * - reference fed from vdd
     - not kept
     - line regulation 2.3%

The cell keeps the short diode, and its level stays highest on ss, where the ring needs
it most. On ff the rail of 0.84 V leaves the amplifiers less gate drive, and the rows that
this moves are open with their figures.

Operating point at slow_cold
----------------------------

At ss, -40 C and 1.08 V the operating point of the whole circuit failed: dynamic and true
gmin stepping and source stepping all failed, and the transient operating point stopped on
a small time step. ring_supply alone converged by source stepping, and the core on an ideal
rail by gmin stepping. The ngspice options itl1 (up to 1000), gminsteps, srcsteps and
rshunt (1e8 to 1e12 ohm) did not help. Nodesets for every net of the device, taken from the
operating point at 27 C and 1.2 V, converged in one scratch deck but not in the pulse
bench's own deck, so they were not relied on.

A behavioural current source that ties vring to a bench level through 1 kohm, in the
operating point only, converges at once. The trim search's runs at a corner (final, train,
start-up) start with the tie below vring, so ring_supply stays in regulation, and then set
the tie level to the vring just found until it moves less than 0.1 mV. At slow_cold the
tie moved 0.700, 0.996, 1.0088, 1.0106, 1.0110 V and settled at 1.01109 V, the level that
the ring_supply bench reads from its own transient at that corner, and the tie is released
at the first time step. The slow_cold pulse run then gave vpp 0.310 V, a peak of 7.64 GHz
and 15.7 dB of rejection (``signoff sim signoff/agrip.toml pulse --corner slow_cold``,
with vring near 1.01 V at ss before the level was set back).

A higher rail
-------------

Raising the level by 2.5% (1.011 V at slow_cold, 0.930 V at typ, 0.864 V at fast_cold)
made the ss ring reach 8.06 GHz at code 0 in the search, against 7.63 GHz, but shortened
the gate, whose delay chain runs on vring. At typ width code 0 fell from 0.854 ns to
0.796 ns, and vpp fell from 0.25 V to 0.208 V, since the filter rings up over the burst.
fast_cold gave 0.149 V and fast_hot 0.206 V (``signoff sim`` of the pulse bench at each
corner). The level was set back to 0.99 V on ss.

Switch driver on vdd
--------------------

The buffer's switch driver was moved from vring to vdd in a copy of the extracted core
(16 PMOS fingers edited), with ring_supply's rail. vpp went from 0.175 and 0.166 V to 0.162
and 0.154 V at fast_cold, from 0.251 and 0.249 V to 0.260 and 0.256 V at typ and from 0.210
and 0.207 V to 0.215 and 0.211 V at slow_hot. The switch is not what limits the amplitude,
and the driver stays on vring.

The fast corners against vring
------------------------------

The pulse bench was run at fast_cold on an ideal rail in place of ring_supply (scratch
configuration): 0.85 V gives vpp 0.17 V at code 1, 0.90 V gives 0.213 V at code 4 with the
peak at 7.4 GHz, 0.95 V gives 0.43 V at code 6 and 1.00 V gives 0.57 V at code 7. On ff
the rail of ring_supply sits near 0.85 V, where the held ring also moves most with
temperature (7.4 GHz at fast_cold, 9.0 to 9.2 GHz at fast_hot), away from the filter's
centre.

glitch_gen fault time-out
-------------------------

The planted fault that removes glitch_gen's last inverter was judged on the idle row. The
patched gate idles high, the ring then runs through the idle bench's 40 us, and the run
did not finish within signoff's 30 minute time-out, which is no catch. The glitch bench
now prints ``gate_idle_v`` (the gate's highest level at the operating point and while
idle), judged by the row gate_idle at every corner, and it skips its transients when the
gate is high at the operating point. The patched copy reads 1.08 to 1.32 V and each run
takes 2 to 3 s, against 1.75 to 25.9 uV on the design. The glitch bench's step limit went
from 5 ps to 20 ps, which cut its run from about 10 to about 3.5 minutes with the widths
within 0.02%. Holding the extracted core's gate at a DC level at fast_hot on a 1.0 V rail
gave an idle current of 2.43 uA at 0 V, 4.40 uA at 0.1 V, 18.7 uA at 0.2 V and 529 uA at
0.28 V, which sets the row's bound of 0.1 V.

Frequency search misread at a mismatch sample
---------------------------------------------

In ``signoff run signoff/agrip.toml`` on 2026-12-23, typ mismatch sample 3 held frequency
code 3 and gave vpp 0.129 V, 1.4 dB of rejection and a duration of 1.80 ns. The search read
the output's spectral peak as 8.04 GHz at code 3, 7.12 GHz at code 1 and 7.96 GHz at code 0,
and bisection took code 3 as nearest 8.1 GHz. A scratch transient of the same sample and
seed with the ring nodes saved showed the ring at 1.89 GHz at code 3, three times which is
5.67 GHz: the 0.87 ns gate holds under two ring periods, the drain carries the ring's own
frequency, and the energy spectral density of so short a burst peaks at the filter's centre,
so the read rose where the ring slowed. The other seven samples read 6.04 to 6.61 GHz at
code 3. The search now reads the ring itself: the rising edges of the three ring nodes,
each crossed at the middle of its own swing while the gate is high, follow each other a
third of a period apart, and their mean spacing after the first edge gives three times the
ring frequency. That reading falls with the code by construction, and the same record gives
5.67 GHz at code 3 in the second burst.

Trim bank on the tracking rail
------------------------------

The bank of seven 25.2 fF units was sized for a flat 1.00 V rail, where it spans 2.02 (ss)
to 1.69 (ff) and the target sits inside its range on every process. On ring_supply's rail,
whose level follows the process (R20), every process sits at code 0 or 1. In the search of
``signoff run signoff/agrip.toml`` on 2026-12-23, at 1.2 V and 27 C, three times the ring
frequency read 7.53 GHz at ss code 0, 7.88 GHz at tt code 0, and 8.00 GHz (code 1) and
8.70 GHz (code 0) on ff. The slow process has no code left that reaches the 8.1 GHz target,
the typical one none in reserve, and ff's step from code 1 to code 0 is 8.8%. Over the
eight mismatch samples at typ code 0 read 7.43 to 8.14 GHz, all but one under the target.
Held at the corners, the second burst's peak is 7.18 GHz at slow_cold, 7.65 GHz at
slow_hot, 7.65 GHz at fast_cold and 8.92 GHz at fast_hot in the same run: on ff at 0.84 V the ring and the glitch
chain also move more with temperature (gate 0.84 ns cold and 0.68 ns hot), which with the
coarse step leaves the fast corners away from the filter's centre and their vpp at 0.16 V.

The remedies are a rail held flatter over process (the attempts in ring_supply level over
process) or a ring re-centred faster at code 0 with a finer bank matched to the tracking
rail, which changes ring_osc and the drawn core. Neither is done, and vpp at the fast
corners stays open with its best figure.

ring_supply bench at slow_cold after the larger mirrors
-------------------------------------------------------

With the mirrors scaled up and the 36 um pass device, the ring_supply bench stopped at
slow_cold in ``signoff run signoff/agrip.toml`` on 2026-12-23: the broken loop's operating
point after the transient failed gmin and source stepping, fell back to a transient
operating point at the right level, and read a loop gain of -34 dB, so the bench refused
the crossover. A scratch copy of the deck converged by source stepping on a fresh circuit
(45.8 dB at low frequency), but the operating point that ``ac`` computes after ``op`` failed
again. The bench now resets the circuit before the operating point and before ``ac``, and
``signoff sim signoff/agrip.toml ring_supply`` then met every ring_supply row at the five
corners: phase margin 48.3 degrees at fast_cold (62.1 before the larger pass device), line
regulation 0.207% at fast_hot, start-up 18.3 us at fast_cold, droop 0.78% at fast_hot.

vpp at typ mismatch sample 6
----------------------------

In ``signoff run signoff/agrip.toml`` on 2026-12-23, typ mismatch sample 6 gave vpp 0.197 V
in its first burst and 0.203 V in its second, the only one of the eight samples under
0.2 V. A scratch copy of the pulse bench that also saved vring and the ring nodes (``signoff
sim signoff/agrip.toml pulse --corner typ --samples 8``, the same seeds, same figures) showed
why. Its rail (0.914 V before the burst) and ring (three times its frequency 8.10 GHz at code
0) are ordinary, and its phases are spaced like those of every other sample. Its gate is the
shortest of the eight (0.794 ns and 0.810 ns against 0.841 ns and 0.860 ns at typ, and the
next width code gives 1.106 ns), the drain's third harmonic over the settled burst is the
lowest (228 mV against 256 mV at typ and up to 268 mV), and its output peak sits at 8.67 GHz
and 8.52 GHz, high on the filter.

The filter's two inductors (and their Q 15 resistors) were scaled together in scratch copies
and run on the pulse bench with pulse_core extracted (vpp of the second burst, V):

.. list-table::
   :header-rows: 1

   * - Inductors
     - typ
     - Least of the 8 typ samples
     - slow_hot
     - slow_cold
     - fast_cold
     - fast_hot
   * - first cut (1.49 nH, 0.462 nH)
     - 0.248
     - 0.197 (sample 6)
     - 0.207
     - 0.274
     - 0.162
     - 0.165
   * - 6% larger
     - 0.242
     - 0.222 (samples 1 to 4 only)
     - not run
     - not run
     - 0.170
     - 0.159
   * - 13% larger
     - 0.234
     - 0.214 (samples 1 to 4 only)
     - not run
     - not run
     - 0.176
     - 0.151
   * - 6% smaller
     - 0.253
     - 0.211 (sample 6, 0.216 in its second burst)
     - 0.205
     - 0.265
     - 0.151
     - 0.169

An AC scratch deck of the filter on the idle extracted drain puts the first cut's largest
transfer impedance at 8.77 GHz, which would favour larger inductors, but the bench runs
show the opposite. The switching drains may load the resonator more than the idle ones, but
that was not measured. The 6% smaller inductors were taken. They meet vpp at every typ sample and raise rejection at typ
from 18.3 dB to 19.7 dB and shorten the envelope, but they move fast_cold's vpp from 0.162 V to
0.151 V and cost slow_hot 2 mV. The fast corners were already open for the rail's level, and
that row stays open with the new figures.

Operating point at ss, -40 C and 1.32 V
---------------------------------------

In ``make crossings`` on 2026-12-23 with the retuned filter, the pulse run at ss, -40 C and
1.32 V stopped (the same point gave 0.217 V with the first cut's filter). The corner's first
operating point converged with the vring tie at 0.700 V (vring 0.9785 V), and the next one,
with the tie moved to 0.97851785 V, failed dynamic and true gmin stepping and source stepping,
and its transient operating point stopped on a small time step. Scratch decks of the same
point, each a single operating point from a fresh circuit, converged with the tie at 0.9,
0.95, 0.97, 0.9785, 0.9874 and 0.99 V, but not at 0.97851785 V, so convergence there turns
on the last digits of the tie. ngspice's reset drops every alter (the tie, vdd and the trim
pins went back to the deck's values), and a pulse run that reset and set its conditions
again before each step failed the same way at this point.

A failed step is now kept in the log as an analysis without a solution (its conditions line
says vdd=none, which the conditions check accepts only where the bench expects it), the
circuit is reset, the corner's conditions are set again, and the step is repeated with the
tie 0.05 mV lower, at most three times. At this point the steps at 0.97851785 V and
0.97846785 V failed, the one at 0.97841785 V converged, and the tie settled at 0.98738 V
(``signoff sim signoff/agrip.toml pulse --corner slow_hot --at vdd=1.32 --at temp=-40``):
vpp 0.223 V and 0.209 V, 21.4 dB of rejection, 1.10 ns. A run without a failed step takes
the same path as before, and slow_cold gave the same figures as ``make check``.

Frequency code against vpp
--------------------------

The search holds the code whose ring, read as three times its frequency at 1.2 V and 27 C,
is nearest 8.1 GHz. That is not always the code with the most amplitude. In ``make
recorded`` on 2026-12-23 (retuned filter with the 0.13 pF coupling capacitor) fast_cold gave 0.192 V and
0.194 V at code 0 against 0.162 V and 0.151 V at the searched code 1, and slow_hot gave
0.253 V and 0.249 V at code 1 against 0.211 V and 0.205 V at the searched code 0. A scratch
pulse run at typ also showed the ring's three phases unevenly spaced on the extracted core
(130.5, 123.4 and 119.4 ps at code 0), which leaves a first harmonic of 38 mV on the drain
beside 256 mV of the third. Neither the search criterion nor the phase balance is changed in
this revision. With the 0.17 pF coupling capacitor (see vpp under mismatch after a new draw),
the same ``make recorded`` gives 0.194 V and 0.196 V at code 0 at fast_cold against 0.193 V and
0.184 V at the searched code 1, and 0.252 V and 0.253 V at code 1 at slow_hot against 0.232 V
and 0.228 V at the searched code 0, and results/held_codes.md now holds those runs.

Jitter bench on the whole circuit
---------------------------------

The first jitter bench held each stage of the trigger path, the switch path and the ring at
its trip point in the whole circuit, found that point by a DC sweep of the stage's input,
and ran .noise there. Its operating point failed at every corner in ``signoff run
signoff/agrip.toml`` on 2026-12-23: at typ, slow_hot and fast_cold ngspice fell back to a
transient operating point in the first sweep, which the bench refused, and at slow_cold and
fast_hot it stopped on a small time step. The regulator's loop around the whole circuit has
false states (see Revision 2: ring_supply), and a DC sweep carries each point into the next.
The bench also ran fixed codes (width 1, frequency 3) instead of the searched ones.

The bench now runs the trim search, then simulates the held burst on a fixed rail, the
neighbouring frequency code for the node capacitance, and a 2% lower rail for the ring's
rail sensitivity, and takes .noise of one ring stage at its trip point (held there by its
own rsil) and of ring_supply on its own. The edges of glitch_gen and of the switch path are
not included. These blocks converge at every corner. The model bench makes the same estimate
from its own block runs.

Model: regulator output resistance in a train
---------------------------------------------

The model's first train spectrum added up the recovery after each burst as an exponential
with the time constant read 50 ns after one burst (240 to 750 ns). That sums to a deficit of
about nine dips, 63 mV at typ, and put the train's peak near 6.8 GHz. The recovery after a
dip is not a small-signal one, and the deficit that a long train keeps is its mean current
through the regulator's output resistance at low frequency, 177 to 696 ohm in the model
bench (an AC run of ring_supply at 1 kHz), about 20 mV at typ. The model now takes that for
the train and the exponential only for the one burst before the bench's second burst.

Block benches at the crossings
------------------------------

``make crossings_blocks`` on 2026-12-23, before the sink below, ran each block's bench at ss
with 1.32 V, ff with 1.08 V, and each process with the opposite resistor and capacitor
corners. Two causes came out.

- ring_supply's start-up at 1.32 V. vring first rises to vdd (1.319 V at 1.7 us on ff with
  wcs passives at -40 C) and then falls for some 20 us, so the start-up took 20.1 us (ss,
  -40 C), 22.2 us (ss, 125 C) and 25.1 us (ff with wcs passives, -40 C) against the
  project's 20 us, and at the last two the bench's bursts found the rail unsettled. A scratch
  copy of the ring_supply bench on ff with wcs passives at -40 C that saved the loop's nodes
  showed why. The start-up path let go of the pass device at 1.5 us, when vring was already
  at vdd, and vref overshot to 1.26 V while the reference started, so the amplifier could not
  have held vring down before about 2.5 us either. From 3 us the pass device was off (drive at
  vdd) and vring fell 30 mV/us and later 15 mV/us, the idle load of 10 to 14 uA on the 454 pF
  of decoupling, because the PMOS pass device can only source.

  Fix: a sink. A one-finger replica of the pass device senses its current against 0.09 uA from
  the reference, and when the pass device carries under about 1.6 uA a 1 um PMOS pulls vring
  down with about 200 uA. In regulation the pass device carries the divider's and the
  reference's current and more, and the sink's gate sits within 15 mV of vdd. Scratch copies
  of the bench at 1.32 V gave start-ups of 4.6 us (ss, -40 C), 4.6 us (ss with wcs passives,
  125 C), 4.9 us (ff with wcs passives, -40 C) and 7.8 us (ff with wcs passives, 125 C)
  against 20.1, 22.2, 25.1 and 18.7 us without the sink, with the same level, droop and line
  figures. ``signoff sim signoff/agrip.toml ring_supply`` with the sink gave start-ups of 3.9
  us (fast_cold) to 7.6 us (slow_hot), phase margin 47.3 degrees at fast_cold (48.3 before, the
  replica's gate is on the drive node) and quiescent 16.3 uA at fast_hot (16.2 before).
- The line regulation of 0.643% on ff with wcs passives at 125 C was not static. The bench held
  each supply level 3 us after its 2 us ramp, and in that time vring moved 0.7% as the
  reference that it feeds settled. A scratch copy with 13 us holds read 0.81558 V at 1.08 V
  and 0.81699 V at 1.32 V, 0.17%, each within 0.01% of its final level 8 us after the ramp.
  The bench now holds each level 12 us, and the line figures at the sign-off corners fell with
  it (0.207% at fast_hot to 0.058%), so the earlier fast_hot figure was partly the same
  settling. The rail's slow settling after a supply ramp is a property of the design that no
  row of the specification holds; it is written here and not changed.
- ff transistors with wcs passives. Code 0 leaves the ring at 7.67 GHz times three at the
  trim point, short of the 8.1 GHz target, and vring sits at 0.809 V, so the pulse gave
  0.105 to 0.154 V, and at -40 C 9.95 dB of rejection and a 1.30 ns envelope. The remedy is
  the one for the fast corners' vpp: a rail held flatter over process, or a faster ring at
  code 0 with a finer bank. It is not mended in this revision. With the 0.17 pF coupling
  capacitor (below) ``make crossings_blocks`` gave 0.128 to 0.164 V, 8.87 dB at -40 C, and at
  125 C 9.13 dB of rejection against 13.5 dB before, a new miss that the wider passband costs
  at this point.

vpp under mismatch after a new draw
-----------------------------------

The sink added to ring_supply (see Block benches at the crossings) took the typ mismatch
sample 6 from 0.211 V to 0.1996 V in ``make check`` on 2026-12-23, under the 0.2 V row. A
scratch copy with the three sink devices present but tied off (every terminal at vss, no
current) gave the same 0.199575 V (``signoff sim signoff/agrip.toml pulse --corner typ
--samples 6``), and one without them gave 0.210584 V. The sink therefore does nothing to the
burst: three more devices ahead of pulse_core in the netlist move the mismatch draws that
follow them, so samples 1 to 8 of pulse_core are new draws, while glitch_gen's, ahead of
ring_supply, are not (sample 6's gate is 0.794 and 0.810 ns in both). Over the new draws vpp
at typ spreads from 0.200 to 0.262 V with a standard deviation of 16.5 mV, so the earlier
0.211 V least was the luck of one draw, and the row needs more vpp, not another draw.

Attempts, each a scratch copy of the project with the sink, on the pulse bench with pulse_core
extracted (``signoff sim signoff/agrip.toml pulse``, typ with 8 samples and the four corners
without; vpp of the first and second burst, V, and the least WLAN rejection of the two, dB):

.. list-table::
   :header-rows: 1

   * - Filter
     - typ
     - Least typ sample
     - slow_hot
     - fast_cold
     - fast_hot
     - Least rejection
   * - Cc 0.13 pF (before)
     - 0.257 / 0.253
     - 0.200 / 0.204 (sample 6)
     - 0.211 / 0.205
     - 0.162 / 0.151
     - 0.170 / 0.169
     - 13.7 (fast_cold, CI run before the sink)
   * - Cc 0.15 pF
     - 0.261 / 0.259
     - 0.206 / 0.205 (sample 6)
     - 0.224 / 0.219
     - 0.180 / 0.170
     - 0.179 / 0.178
     - 13.7 (fast_cold)
   * - Cc 0.17 pF
     - 0.263 / 0.259
     - 0.215 / 0.209 (sample 6)
     - 0.232 / 0.228
     - 0.193 / 0.184
     - 0.184 / 0.183
     - 13.3 (slow_hot)
   * - Cc 0.19 pF
     - 0.264 / 0.260
     - 0.222 / 0.215 (sample 6)
     - 0.234 / 0.232
     - 0.199 / 0.192
     - 0.188 / 0.187
     - 11.3 (slow_hot)
   * - Cc 0.19 pF, both inductors 3% smaller
     - 0.264 / 0.260
     - 0.220 / 0.212 (sample 6)
     - 0.234 / 0.230
     - 0.196 / 0.188
     - 0.189 / 0.188
     - 12.1 (slow_hot)
   * - Cc 0.21 pF, both inductors 4% smaller
     - 0.263 / 0.259
     - 0.223 / 0.216 (sample 6)
     - 0.233 / 0.230
     - 0.197 / 0.191
     - 0.192 / 0.190
     - 10.5 (slow_hot)

The first cut's coupling left the two resonators under-coupled for a burst of about eight
cycles: a larger Cc raises vpp at every corner and shortens the envelope, and it widens the
passband, so the rejection at 5.9 GHz falls, fastest at slow_hot, whose peak sits lowest.
Beyond 0.19 pF vpp hardly rises. Cc of 0.17 pF was taken, which keeps 3.3 dB of rejection
margin at slow_hot for the crossings and lifts the least typ sample to 0.209 V. The two fault
patches that add a branch across Cc were rebased on it, with their inductors chosen for the
same zeros (5.1 nH for 5.4 GHz, 5.3 nH for 5.5 GHz, whose series resonance with 2.2 pF is
then 1.5 GHz). ``make check`` with it met every row but vpp at every corner, the typ samples
at 0.209 V and up, and caught all four faults. The open vpp row moved from 0.151 V to 0.184 V
at fast_cold and from 0.169 V to 0.183 V at fast_hot. At the crossings the wider passband
costs ff with wcs passives at 125 C its rejection (9.13 dB, see Block benches at the
crossings), a point outside the sign-off corners that stays open.

Search stopped at ss with ready low
-----------------------------------

The first pulse run of revision 3 at slow_hot (schematic core, 2026-12-23) stopped in the
frequency search: at code 1 the gate never rose. ngspice's operating point at ss needed
source stepping after the bank's off plates made the matrix singular, and it ended with
ready's timer node at 0.55 V and every pull-up off, so ready started low and glitch_gen
held the gate. The timer has no history in an operating point. The trim deck now ties the
timer node to vss through 1 Mohm in the operating point only, which any active pull-up
overrides, and a search run whose gate never rises now stops with that reason.

Output device stress
--------------------

The drain swings above vdd on every cycle of the burst, so the thin-oxide cascode's drain
sits up to 0.78 V (typ) and 0.73 V (fast_cold) over vdd against the substrate. The pulse
bench on the schematic core gave a largest voltage across two terminals of 1.78 V at typ,
2.05 V at fast_cold and 1.94 V at fast_hot, each from the cascode's drain to its bulk,
against 1.65 V. The amplifier and switch stay within 1.35 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Thin-oxide NMOS cascode, 48 um, gate at vdd
     - Amplifier and switch held; the cascode's own drain-to-bulk voltage is over the rating
       at typ and at the fast corners
   * - 2
     - Thick-oxide cascode of the same width, gate at vdd
     - 0.065 Vpp at slow_hot (a pulse run of the schematic core on a fixed rail)
   * - 3
     - Thick-oxide cascode widened, characterised alone: the stack of cascode, 40 um
       amplifier at 1.0 V and switch at ss, 125 C, with the drain at 1.08 V (a scratch
       operating-point deck)
     - 0.81 mA at 48 um, 1.28 mA at 96 um, 1.80 mA at 192 um, 2.31 mA at 384 um and 2.70 mA
       at 768 um, against 3.09 mA through the thin-oxide cascode

A thick-oxide cascode needs more than 16 times the width for 87% of the current, and its
drain capacitance would then be most of the drain resonator's. Held at 1.65 V, the drain
can swing only 0.33 V over a 1.32 V supply, which with this filter's ratio of drain to
output swing (about 3.1) gives about 0.21 Vpp at the output. The row stays open; a filter
with a lower drain impedance and a drive that does not grow with the process would be the
next step.

Mask at the fast corners
------------------------

With vring at 1.00 V on every process the fast corners' bursts are now the largest: the
schematic core gave vpp of 0.244 V at slow_hot, 0.375 V at typ and 0.483 V at fast_cold,
a spread of 1.98. The model's train line in 3.1 to 10.6 GHz is -40.8 dBm/MHz at typ and
-38.6 dBm/MHz at fast_cold (model bench on the schematic core, 2026-12-23), against
-41.3 dBm/MHz. Narrower amplifiers lower every corner alike; for 1 dB of margin at
fast_cold vpp must fall to about 0.7 of today's there, which would take slow_hot to about
0.17 V. A switch level set by a replica NMOS fed with 8 to 16 uA from vring, so that the
switches limit the current at the fast process, was tried in a scratch copy at fast_cold
and slow_hot: with a 0.15 um replica and the driver's PMOS sourcing from that level the
switches hardly opened (0.016 and 0.006 Vpp), and it was not carried further. The mask
row stays open.

Rail in a train
---------------

In a 12-burst 20 MHz train the lowest burst-start level of ring_supply was 1.33% under idle
at typ and 1.98% at slow_hot with the first cut of the level code, against 0.4%. At idle
the loop's crossover was 0.71 MHz, and the loop must put back most of one burst's 4.4 pC
within 50 ns. The attempts were run on the ring_supply bench and on a scratch copy of its
train driven by the core's recorded burst current, which agreed with the bench within
0.02%.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Train typ / slow_hot (%)
   * - 1
     - Pass gate driven through a diode-loaded current chain
     - 1.05 / not run
   * - 2
     - Chain and a cascoded error amplifier
     - 0.51 / not run, margin under load 28 degrees
   * - 3
     - Amplifier current raised with the load
     - The loop locked up, vring 6 to 7% high
   * - 4
     - Cascode with a smaller load on the amplifier output
     - 0.06 / 0.85, margin under load 27.8 degrees, fast_hot level 3% high
   * - 5
     - Chain with a fixed extra current
     - 0.57 / 1.18, fast_hot quiescent 5 uA higher
   * - 6
     - Pass device three times wider
     - 0.60 / 1.33
   * - 7
     - Chain NMOS 2 um long, amplifier loads 0.35 um, divider 1.2 times longer (taken)
     - 0.59 / 1.34, margins 59.9 and 49.7 degrees at typ

At slow_hot the pass device has 80 mV of headroom, so under the train's 80 uA it leaves
saturation and the loop gain there is only about 25 dB; vring sits about 1.2% low for as
long as the train lasts. More amplifier gain moves the crossover under load to 8 to
12 MHz at typ, fast_cold and ss, near the amplifier's own pole, where the margin fell to 25
to 38 degrees, and fast_hot already uses 19.8 uA of the 20 uA quiescent row. The row stays
open. With vring at 1.00 V on ff the burst also takes more charge than before, and the
droop in one burst is 1.23% at fast_cold and 1.33% at fast_hot against 1%; about 35% more
decoupling would hold it.

Drawn ring slower than the schematic
------------------------------------

The first drawing of the revision 3 core ran its ring at 2.287 GHz at code 3 in the phases
bench at typ, against 2.883 GHz on the schematic, because the drawn wiring adds about
75 fF to each node. In the pulse bench slow_hot then searched code 0 at 6.45 GHz (three
times the ring), and the burst gave 0.168 V, 6.8 GHz and 7.5 dB of rejection. Scratch runs
of the schematic core at slow_hot compared the stage sizes: the 180 um feedback rsil at
360 um slowed code 3 from 6.30 to 6.02 GHz, and stages 1.5 times wider raised code 3 to
7.75 GHz and code 2 from 7.09 to 8.49 GHz (120 um of rsil on top added 1.6%). The stages
were widened by half, and the node wiring was redrawn without shields on Metal5, which cut
it from about 75 fF to about 50 fF per node and raised the drawn ring from 2.287 to
2.449 GHz at code 3 with the narrower stages (phases bench at typ).

Operating point at slow_cold on the drawn core
----------------------------------------------

With the drawn core of revision 3 the whole circuit's operating point at ss, -40 C and 1.08 V
failed every stepping method and ngspice's transient operating point, in the pulse, model,
startup and jitter benches and in the glitch deck, whose gate drives the drawn core (``make
check`` and ``.ci/run`` on 2026-12-23). The singular-matrix warnings named a buffer path's
middle node, which sits between an off cascode and an off amplifier while that path's
amplifier is off, and at -40 C only leakage sets the level of such nodes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - The vring tie with its retries, then an approach from the trim conditions in four
       steps of temperature and supply
     - Converged down to -6.5 C and 1.14 V, failed at -23.25 C and 1.11 V
   * - 2
     - Guesses for ring_supply's running reference, as its own bench uses them
     - No operating point
   * - 3
     - ``rshunt`` in the simulation options, 1 Tohm from every node to ground
     - The pulse bench ran at slow_cold (vpp 0.253 to 0.255 V), but in the glitch deck the
       shunt outweighed the off plates' leakage and an off plate of glitch_gen swung to
       -0.81 V; at 10 Tohm, 100 Tohm and 1 Pohm the glitch and pulse benches found no
       operating point again
   * - 4
     - The glitch deck of the clean-clone CI run of commit 38fef3b at slow_cold, split into
       operating-point decks (scratch runs of 2026-12-24): the drawn core alone with its gate
       at 0 V from a source, glitch_gen alone into 100 fF, both together with KLU, with
       itl1 1000, gmin 1e-10 and 1e-11 S, abstol 1e-10, rshunt 10 Tohm, and with every rsil
       segment of the extracted core replaced by a linear resistor of its value
     - The core alone reached its operating point through ngspice's transient operating
       point with either solver, and glitch_gen alone by gmin stepping. Together every
       variant failed, with every node NaN and ngspice's last trouble at the trigger input.
       With the planted fault that holds the gate high the same deck converged at slow_cold.

None was kept. The rows of those benches stand as not measured at slow_cold. A circuit that
gives the middle nodes a level of their own at idle, or a transient that starts from the trim
conditions' solution and ramps to the corner, would be the next steps.

Burst built late at the slow corners
------------------------------------

On the drawn core at slow_hot the buffer switches closed 555 ps after the gate rose, while
the ring's third node first moved at 184 ps, so a third of the 0.82 ns gate was left to build
the burst: vpp was 0.181 V with 0.12 V reached while the gate was high (pulse bench, ``make
check`` on 2026-12-23). The first delay inverter alone, 1 um wide, took 161 ps into its drawn
wire, the second 181 ps and the NAND's 16 um stack 121 ps (a scratch run that saved those
nodes). With the delay inverters at 4/2 um and 12/6 um and the NAND's stack at 32 um, enable
rose 307 ps after the gate at slow_hot and 140 ps at fast_cold, and slow_hot gave 0.209 V
with 0.98 of the burst within the gate (single-corner pulse runs on 2026-12-23). The burst
then also lasts longer: 1.21 ns at fast_cold against the 1.2 ns row (1.105 ns before), and
2.2 pJ more at typ. Keeping the second inverter at 4/2 um gave 0.193 to 0.200 V at slow_hot
and 1.19 ns at fast_cold, so neither sizing meets both rows; the wider one was kept.

CI past its time limit
----------------------

The project's CI stopped the clean-clone run of commit b0f9b25 at its 7200 s limit, inside
``make check``. Every bench built on the trim search (pulse, startup, model, jitter,
power-up and the core's startup) searched the three codes again at each corner and mismatch
sample: 46 searches, where three processes and eight samples give 14 different dies (11 in
the agrip configuration and 3 in pulse_core's). In the part of that run that was kept, the
two corners of one process searched the same codes run for run (slow_hot and slow_cold,
fast_cold and fast_hot). Each walk also stepped one code at a time from code 3, so ff took
five rail runs, five width runs and four frequency runs.

Each die's codes are now searched once and held by every bench of that die, as on a trimmed
die: the first bench writes a record keyed by its deck's contents less the corner's
temperature and supply, and the others wait for it. Each walk starts from the code that the
step per code, read off the searches of that run, predicts from its first run. At fast_hot
the search took eight runs instead of fourteen (single-corner pulse run of 2026-12-24, 7 min
11 s on its own), and a startup run at fast_cold then held the record's codes and took 1 min
53 s. The clean-clone run of commit 38fef3b then took 4530 s: 2915 s for the agrip rows,
1585 s for its planted faults and 574 s for the core's rows, side by side with the agrip
rows. A failing operating point at slow_cold still costs each bench that runs there several
minutes, the glitch bench took 9 to 14 minutes a corner with the Sparse solver, and the
filter fault's model runs at five corners on the quarter of the cores that the sign-off
command gives each fault. KLU was then set for every deck, which the next entry takes back
to the glitch deck alone.

KLU for every deck
------------------

KLU in the sign-off options gave the glitch and ring_supply benches' figures of Sparse to four
digits at typ, the glitch bench in about half the time (single-corner runs of 2026-12-24),
and the clean-clone run of commit fdb96a4 took 3381 s. But in that run the ring_supply
bench's broken-loop copy, whose operating point sets the loop gain's bias, settled at 0.110 V
against 0.997 V at fast_cold, so the loop-gain rows and the rest of that deck gave no value
there. The check that the bench prints for that point caught it. Its circuit has a second
solution near the low rail, which Sparse's path misses and KLU's found; only typ had been
compared. KLU stays in the glitch deck, where the drawn core is the matrix's bulk, and in the
trim and block decks that chose it before; the sign-off options are Sparse again.

Model's train line under the transistors
----------------------------------------

The mask row was judged on the model's train alone, which read -41.6 dBm/MHz at fast_cold,
-42.5 at typ and -47.2 at fast_hot in the model bench runs of 2026-12-23. The transistor
bursts themselves give -40.47, -41.87 and -43.89 dBm/MHz (second burst, 2 |V(f)|^2 PRF^2 /
50 ohm, single-corner pulse runs of 2026-12-24), so every corner's model read low and
fast_cold passed. The model built its bursts on an ideal rail at the idle level, lowered by a
train deficit of Q PRF R_out, with R_out read at 1 kHz at idle load (213 ohm at typ). In the
circuit vring droops by 1.0% to 1.7% within each burst, which slows the ring and the glitch
chain and lowers the buffer's current.

A first fix warped the port current of the block burst by the rail's droop. It moved the
model further off (-41.7 dBm/MHz at fast_cold, -47.7 at fast_hot), because the port current
already carries the resonance of the drain's own capacitance with L1, which does not move
with the ring's clock. The model now divides the filter's share out of the port current to
get the buffer's own current, plays it on the clock and at the current that the drooping rail
gives (sensitivities from the block run on a 2% lower rail), and drives the drain's whole load
with it, read from a current into the idle core's drain. The train starts each burst at the
level that ring_supply alone settles to under 20 bursts of the burst's charge at 20 MHz: 0.95
and 3.2 mV above idle at typ and fast_cold, 7.4 mV under it at slow_hot, while Q PRF R_out had
given 25 mV under it at typ. In the single-corner model runs of 2026-12-24 the model's second
burst read -42.16, -48.59, -40.48 and -43.92 dBm/MHz at typ, slow_hot, fast_cold and fast_hot
against the transistors' -41.87, -48.07, -40.47 and -43.89, and its train -42.30, -48.59,
-40.90 and -44.46. The model now puts fast_cold over the mask, as the transistors do.

Mask at fast_cold and cold high supply
--------------------------------------

With the row held on each transistor burst, the highest 20 MHz line in 3.1 to 10.6 GHz is
-40.58 and -40.47 dBm/MHz at fast_cold (codes 6, 6, 7) and -40.84 and -40.60 dBm/MHz at tt,
1.32 V, -40 C, against -41.3 (first and second burst, single-corner pulse runs of
2026-12-24). The fast process's burst fills within about 0.25 ns of the switches closing and
then runs flat for the rest of the gate, while at slow_hot it grows over the whole gate, so
the fast bursts carry the most line power for their vpp. ss already sits at width code 0,
its shortest, so a shorter width target cannot shorten its gate (slow_hot was not rerun).
These attempts were scratch
copies of the project, each on the pulse bench by ``signoff sim`` at the corner (figures of
the first and second burst):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - fast_cold line (dBm/MHz), vpp (V)
     - fast_hot second lobe (dB)
     - Other figures
   * - 1
     - Width target 0.75 ns (tt code 2, ff code 4)
     - -41.36 / -41.22, 0.355 / 0.357
     - 5.16 / 6.93
     - tt at 1.32 V, -40 C -41.96 / -42.01; typ energy 18.6 pJ; fast_cold duration 1.12 ns,
       stress 1.88 V
   * - 2
     - Width target 0.68 ns (tt code 1, ff code 3)
     - -42.80 / -42.53, 0.342 / 0.359
     - 5.40 / 6.23
     - tt at 1.32 V, -40 C -42.25 / -41.89; typ vpp 0.326 V, energy 16.8 pJ; fast_cold
       duration 1.00 ns, stress 1.82 V, second lobe 9.6 / 10.1 dB
   * - 3
     - Attempt 2 with the switch driver's pull-down rsil 50 um long instead of 70 um, so the
       switches open sooner
     - -42.81 / -42.55
     - 5.41 / 6.25
     - fast_cold second lobe 9.0 / 9.4 dB, stress 1.85 V
   * - 4
     - Attempt 1 with 200 pF more MOS decoupling on vring
     - -41.54 / -41.29
     - 5.38 / 6.70
     - droop in one burst 1.09% at fast_cold (ring_supply bench), against 1.56%

Every shorter ff gate puts the lower spectral lobe at fast_hot within 5.2 to 5.4 dB of the
peak, against 7.56 dB on the design, which makes the listed second-lobe miss worse by about
30%, so none was kept. The faster opening of attempt 3 left that lobe as it was, which points
to the short burst's own lower sidelobe rather than the tail after the gate. At fast_hot the
burst sits at 9.1 to 9.4 GHz, above the centre of the drain's whole load (7.6 to 7.7 GHz in
the model bench's load runs at four corners), because the bank cannot slow ff below 9.0 GHz
at code 7 (frequency_bank_span), and the load lifts the lower sidelobe toward its centre. More
decoupling moves the line by less than 0.1 dB. The design is unchanged and the row stays open
with -40.47 dBm/MHz at fast_cold. A bank that brings ff near 8.1 GHz would let the ff gate be
shortened without that lobe, and it changes the drawn ring.
