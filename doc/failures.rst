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
typ). Every run now uses that, and the frequency search bisects the eight codes. KLU
solves the same transient in 33 s instead of 82 s with identical figures, so the trim
benches select it (the jitter bench keeps Sparse, because KLU breaks .noise).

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
  that returned a non-solution. Every bench of the whole circuit therefore starts from a
  supply ramp, and the ring_supply bench checks the broken loop's operating point against
  the transient idle level.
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
absorbs it. The recovery after a burst takes 89 to 289 ns against the plan's 50 ns, and
the loop's phase margin with a 20 MHz train's mean load of 80 uA is 33 degrees at
fast_cold (the row, with the decoupling as load and no mean load, reads at least 62).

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
