Agrip datasheet
===============

Agrip is an impulse-radio pulse generator for the 6.5 to 10 GHz band in IHP SG13G2, made for
the radar sensor of an automotive chip. Every rising edge that you apply to its trigger input
becomes one burst of about a nanosecond on a 50 ohm pad. A glitch generator turns the edge
into a gate pulse, which releases a three-stage ring oscillator from a held pattern. Three
common-source devices on one drain combine the ring's three phases, so the drain carries three
times the ring frequency into a coupled-resonator bandpass filter. The ring, its squarers and
the glitch generator's delay chain run from vring, a rail that the block regulates from its
single supply of 1.08 to 1.32 V.

Unless a figure names another run, it comes from single-corner runs of the sign-off benches
(``signoff sim``) on 2026-12-23 with the circuits of revision 3, and ``.ci/run`` on a clean
clone runs the same benches at every corner and sample. In those runs pulse_core was extracted from its layout (wiring
capacitance only), and glitch_gen, ring_supply and shaping_filter were simulated as schematics
with estimated wire loads. The mismatch figures come from eight samples at typ with fixed seeds.

::

           rtrim2:0 --[ring_supply]-- vring --> glitch_gen's chain, ring_osc, the squarers and the switch driver
                            |
                +-- ready --+
                v
   trig --[glitch_gen]-- gate --+--> footers --[ring_osc]-- n1 n2 n3 --> [out_buffer: 3 x square + cascoded CS]-- drain --[shaping_filter]-- rfout
          wtrim2:0              |        ftrim2:0, decoded               switches: gate AND delayed gate        |   50 ohm || 100 fF
                                |<------------------------------ pulse_core (drawn) --------------------------->|

Pins
----

==============  =========  =================================================================
Pin             Direction  Function
==============  =========  =================================================================
trig            input      Trigger. A burst follows each rising edge once ready is high.
wtrim0 to 2     input      Gate width code, wtrim0 is the low bit. Code 0 is the shortest.
ftrim0 to 2     input      Ring frequency code, ftrim0 is the low bit. Code 0 is the fastest.
                           The code is decoded to seven bank elements switched in code order.
rtrim0 to 2     input      vring level code, rtrim0 is the low bit. Code 0 is the lowest,
                           and each code raises vring by about 3%.
rfout           output     Burst into the pad. The output inductor holds rfout at 0 V DC
                           through about 1.5 ohm to vss, so you must not bias it.
vdd             supply     1.08 to 1.32 V for every block.
vss             ground     Common ground.
==============  =========  =================================================================

ready is internal. ring_supply raises it once vring has stayed within 2% of its level, from
above and below, for about 3 us, and never while its start-up override or its sink is on.
Until then glitch_gen holds the gate low, so a trigger soon after power-up gives no burst.

Operating conditions
--------------------

The sign-off benches run under these conditions, and the few runs outside them are described
under Triggers outside the conditions. The benches drive the trim pins from ideal sources at
vss or vdd, set before the analysis starts.

==================  ============================================================
Condition           Value
==================  ============================================================
Supply vdd          1.08 to 1.32 V
Temperature         -40 to 125 C
Trigger             0 V to vdd from a 50 ohm source, 50 ps edges, high for 10 ns
Trigger repetition  50 ns or more between rising edges (20 MHz at most)
Load on rfout       50 ohm in parallel with 100 fF of pad
Trim pins           static at vss or vdd
==================  ============================================================

The sign-off judges five corners, which combine the extremes of process, supply and
temperature with the kit's resistor and capacitor corners.

=========  =======  =======  ===============  ========================
Corner     Process  vdd (V)  Temperature (C)  Resistors and capacitors
=========  =======  =======  ===============  ========================
typ        tt       1.20     27               typical
slow_hot   ss       1.08     125              worst case
slow_cold  ss       1.08     -40              worst case
fast_cold  ff       1.32     -40              best case
fast_hot   ff       1.32     125              best case
=========  =======  =======  ===============  ========================

Trim
----

You choose the three codes once for each process at 1.2 V and 27 C and then hold them over
supply and temperature, in this order. First take the rail code whose idle vring, read over
the second half of a 100 ns run with the trigger held low, is nearest 1.00 V. Then, with
frequency code 3, take the width code whose gate pulse is nearest 0.85 ns. Then, with that
width code, take the frequency code whose ring frequency times three is nearest 8.1 GHz, the
geometric middle of the band. Each search measures code 3, moves to the code that the mean
step per code predicts (3% of vring, 11% of the gate and 6.5% of the ring, read off the
searches on the three processes) and walks from there while the distance falls; as the
distance falls and then rises along the codes, this gives the code that a walk from code 3
gives, in fewer runs. Where two codes are equally near the lower one is taken. The width and the ring are read on
the second of two bursts 50 ns apart, because the first burst after a DC operating point
starts from a state that a pulse train never reaches. The ring frequency is read from the
rising edges of the three ring nodes while the gate is high, and not from the output's
spectral peak, which stays near the filter's centre when the ring is too slow for the gate.
Because vring, the gate and the ring nodes are internal nets, the codes come from the
testbench, and this datasheet gives no procedure on silicon. In the benches, as on a trimmed
die, one search sets the codes of each process and mismatch sample, and every bench of that
die holds them (the first bench writes a record of the search, and the others read it). The
table gives the codes chosen in the sign-off run.

=======  =========  ===========  ==========  =========  ==============  ======================
Process  Rail code  vring (V)    Width code  Gate (ns)  Frequency code  Ring times three (GHz)
=======  =========  ===========  ==========  =========  ==============  ======================
ss       1          1.003        0           0.866      1               7.81 (8.42 at code 0)
tt       4          1.013        3           0.884      5               8.01
ff       6          0.993        6           0.863      7               9.01
=======  =========  ===========  ==========  =========  ==============  ======================

The codes come from the searches on the extracted core in the clean-clone ``.ci/run`` of
commit 2f8a9f7 on 2026-12-24 (the pulse bench at slow_hot, typ and fast_hot, whose records
the other benches held).

Electrical characteristics
--------------------------

The table has one line for each row that the runs of this revision measured, read from the
clean-clone ``.ci/run`` of commit 2f8a9f7 on 2026-12-24; the single-corner runs of 2026-12-24
on the same circuits gave the same figures. Minimum and maximum are taken over the corners that
ran and, for the pulse figures, over both bursts. Typical is the typ corner. The slow_cold
corner gave no figures for the pulse, model, startup, jitter and glitch rows (see Open items).
Over the eight mismatch samples at typ vpp was 0.306 to 0.355 V, the peak 7.84 to 8.36 GHz,
the ring start-up 185 to 198 ps and the rail 0.37 to 1.55% from 1.00 V, all within their rows.
The filter carried 6.3 pA from vdd at most, and the jitter estimate, a stretch row, was 1.15 to
1.62 ps against 3 ps.

==========================================  =================  ===========  ================  =============  ======
Row and unit                                Minimum            Typical      Maximum           Limit          Status
==========================================  =================  ===========  ================  =============  ======
Bursts per rising edge                      1                  1            1                 exactly 1      met
Peak-to-peak output (V)                     0.209 slow_hot     0.338/0.342  0.353 fast_cold   at least 0.2   met
Spectral peak (GHz)                         7.58 slow_hot      8.00/8.13    9.38 fast_hot     6.5 to 10      met
Rejection in 4.9 to 5.9 GHz (dB)            16.0 slow_hot      22.5/24.8    24.8 typ          at least 10    met
Envelope above 10% of peak (ns)             0.873 slow_hot     1.10/1.12    1.214 fast_cold   at most 1.2    open
Supply energy per pulse (pJ)                                   21.77                          at most 20     open
Idle supply current (uA)                    24.4 fast_hot                   42.7 slow_hot     at most 50     met
Ring start-up (ps)                                             194.2        211.2 slow_hot    at most 300    met
vring line regulation (%)                   0.007 slow_cold    0.070        0.148 fast_hot    at most 0.25   met
vring droop in one burst (%)                1.12 slow_cold     1.49         1.62 fast_hot     at most 1      open
ring_supply quiescent current (uA)          9.21 slow_hot                   20.23 fast_hot    at most 20     open
ring_supply phase margin (degrees)          49.7 typ           49.7         79.4 fast_hot     at least 45    met (1)
ring_supply start-up (us)                   3.63 fast_cold     4.79         7.49 slow_hot     at most 20     met
Line of each burst, 20 MHz (dBm/MHz)        -48.33 slow_hot    -42.21       -40.47 fast_cold  at most -41.3  open
Train spectrum, 3.1 to 10.6 GHz (dBm/MHz)   -48.59 slow_hot    -42.30       -40.90 fast_cold  at most -41.3  open
Model line less transistors' (dB)           -0.52 slow_hot     -0.29        -0.01 fast_cold   within 0.5     open
Model peak against transistors (%)          0.11 fast_hot      0.13         1.72 slow_hot     at most 5      met
Phase intervals of the drawn ring (%)                          0.46                           at most 2      met
==========================================  =================  ===========  ================  =============  ======

The energy is the supply energy over the 50 ns period of the second burst, and its row holds
at typ only; the bench prints 11.5 pJ at slow_hot, 22.3 pJ at fast_hot and 25.2 pJ at
fast_cold. Idle current and ring_supply's quiescent current are held at 125 C only. The idle
bench holds rail code 7, which at slow_hot asks for more than the 1.08 V supply gives, and
the idle current there is 42.7 uA against 24.4 uA at fast_hot; the run does not separate its
parts. The
phase margin is the lower of the margins at idle and under the train's 80 uA. (1) The
phase margin row is met at the five corners only. Under the train's 80 uA it is 26.5 degrees
at ss, 1.32 V, -40 C with worst-case passives, 38.7 degrees at tt, 1.32 V, -40 C and 41.1
degrees at ff with worst-case passives, 1.32 V, -40 C (single-point ring_supply runs of
2026-12-24), while the idle margin holds there. The train row
and the model's agreement come from the model bench, and the train row is a figure of the
model, not of a transistor run.

Curves
------

The first two plots come from the single-corner pulse runs of revision 3 on 2026-12-23. The
other plots of this section and their paragraphs come from the runs of revision 2 (commit
c7510cf, before the rail code, the cascode, the decoded bank and the redrawn core), and they
were not redrawn. ``make crossings``, ``make spectra`` and ``make datasheet_plots`` redraw
them from the present design; ``make crossings`` ran on 2026-12-24 (``results/crossings.md``),
but ss gave no burst at -40 C there, and the temperature plot needs every point.

.. figure:: pulse_typ.png

   Second burst at typ, with drain and gate, and its energy spectral density. Drawn by
   ``benches/plot_pulse.py``, the plot step of ``make pulse``, from the pulse bench's
   waveform of a single-corner run at typ.

The burst grows while the gate is high, and its last cycles come as the switches open
through their resistor after the gate falls.

.. figure:: pulse_fast_cold.png

   The same plot at fast_cold (``make pulse PULSE_CORNER=fast_cold``), from the
   single-corner run at fast_cold.

At fast_cold the burst's flat top and the ring at 8.8 GHz above the filter's centre give a
second lobe near 7.2 GHz, 8.8 dB under the peak.

.. figure:: frequency_temperature.png

   Spectral peak of the second burst with the codes held, against temperature, for each
   process at 1.08 and 1.32 V. Drawn by ``benches/plot_temperature.py`` from the logs of
   ``make crossings`` on 2026-12-23, with pulse_core extracted.

With the codes held, the peak of the second burst rises with temperature on every process and
at both supplies. From -40 to 125 C it moves by 0.47 to 0.65 GHz on ss, 0.78 to
1.10 GHz on tt and 1.50 to 1.54 GHz on ff. Over both bursts the highest peak of a process over
its lowest is 1.148 on ss, 1.164 on tt and 1.236 on ff, inside the held-code budget of 1.34.
In ``make crossings`` on the present design (2026-12-24) it was 1.088 on tt and on ff, and
1.047 over the two ss points at 125 C. The skewed processes at 1.2 V and 27 C gave 8.06 to
8.19 GHz and 0.272 V on sf (codes 2, 3, 5) and 7.84 to 7.98 GHz and 0.381 V on fs (codes 6,
2, 5), with fs's rail 1.45% from 1.00 V. Each burst's 20 MHz line was -40.47 dBm/MHz at ff,
1.32 V, -40 C and -40.60 dBm/MHz at tt, 1.32 V, -40 C, over the mask, and -41.93 dBm/MHz at
fs, the highest of the points that meet it.
All twelve points gave one burst per edge and met the peak, rejection and duration rows. Three
ff points missed vpp (0.184 V at 1.08 V and 125 C, 0.184 V at 1.32 V and -40 C, 0.183 V at
1.32 V and 125 C).

.. figure:: train_mask.png

   Average spectrum of a 20 MHz pulse train in 1 MHz resolution into 50 ohm, from the model
   at four corners, against the two rows of the mask (black). Drawn by
   ``benches/plot_train.py`` from the model bench's lines of the single-corner runs of
   2026-12-24 (slow_cold gives no model figures).

The train's highest line in 3.1 to 10.6 GHz is -40.90 dBm/MHz at fast_cold (8.92 GHz), 0.4 dB
over the mask, -42.30 dBm/MHz at typ, -44.46 dBm/MHz at fast_hot and -48.59 dBm/MHz at
slow_hot. In 0.96 to 1.61 GHz the highest line is -93.7 dBm/MHz (fast_cold), 18.4 dB under
the mask.

.. figure:: trim_spectra.png

   Energy spectral density of the second burst at every frequency code, at the trim point
   of each process (1.2 V, 27 C), with the width code searched. Drawn by
   ``benches/plot_spectra.py`` from ``make spectra`` on 2026-12-23, whose table is
   ``results/trim_spectra.md``.

Over the codes the peak first falls with the code as the bank slows the ring, from 8.03 GHz
at code 0 to 6.30 GHz at code 3 at typ (second bursts). At ss and tt it jumps back up at
code 5 (8.80 and 9.46 GHz, with 10.1 and 4.3 dB of rejection), and on ff codes 3 to 7 peak at
6.95 to 7.70 GHz with 2.6 to 8.8 dB. There three times the ring lies well below the filter's
passband, and the burst's spectrum peaks near the filter's own centre or on a lower lobe
instead. The runs do not show what excites the filter there. Codes 0 and 1 meet the peak and
rejection rows at all three processes, and the trim picks code 0 or 1. Code 2 meets them at
tt and ff, codes 5 and 6 at ss only, code 7 at ss and tt, and codes 3 and 4 at none. Of codes
3 to 6 only code 4 gives more than 0.2 V (0.207 to 0.232 V), with its rejection under 1 dB
on ss and tt and 8.8 dB on ff, so the upper half of the bank is of no use on this rail.

Model
-----

The model (``agrip/model.py``) predicts the output of a trimmed burst and the spectrum of a
long train from block simulations at the corner, and the model bench (``benches/model.py``)
compares its peak and its 20 MHz line with one trimmed transistor run of the whole circuit at
the same corner. Each relation of the model is one function with its equation beside it.

The bench runs these blocks, each on the extracted pulse_core:

* glitch_gen, pulse_core and shaping_filter with its load, on a fixed vring that ring_supply's
  own operating point sets, at the trim point with codes 0 and 7 and the searched code, at
  the corner's supply and 27 C, and at the corner. Each gives the gate width, three times
  the ring frequency while the gate is high, the drain current into the filter and the
  charge drawn from vring. A run at a 2% lower rail gives the ring's frequency and the
  buffer's mean current against the rail. An AC run from a current into the idle core's
  drain gives rfout per ampere and the share of the current that enters the filter.
* The same chain with pulse_core's schematic, for the extraction term.
* ring_supply alone: its level, its capacitance at 300 MHz, its dip and its deficit 50 ns
  after one burst's charge, the level at which 20 bursts' charge at 20 MHz leave each burst
  start, and the .noise of vring.
* One trim unit and one feedback resistor, and one ring stage held at its trip point by its
  own rsil for .noise.

The buffer's own current is the port current with the filter's share divided out, since the
drain's own capacitance takes the rest. The model plays that current on the rail as it droops
through the burst, the charge drawn so far over the rail capacitance below the burst's start
level: the ring's clock slows with the rail's sensitivity (model.warped), and the current falls
with its own. The second burst starts at the deficit that the first leaves, and a burst of a
long train at the level that ring_supply settles to under the train. The drain's load times
that current gives the burst, whose peak is the model's frequency. A line of the train carries
2 |V(f)|^2 PRF^2 / 50 ohm, and Gaussian jitter moves part of each line into a continuum
between the lines.

The table comes from single-corner model bench runs of 2026-12-24. At slow_cold the bench
gives no figures, since the whole circuit's operating point fails there. The transistor line
is that of the reference run's second burst.

=========  ===============  ==========  =========  ===============  ===============  ===========  ==========  =====
Corner     Transistor peak  Model peak  Model vpp  Transistor line  Model line,      Model train  Train, GPS  Error
           (GHz, code)      (GHz)       (V)        (dBm/MHz)        second burst     (dBm/MHz)    (dBm/MHz)   (%)
=========  ===============  ==========  =========  ===============  ===============  ===========  ==========  =====
typ        8.00, 5          8.01        0.339      -41.87           -42.16           -42.30       -94.2       0.13
slow_hot   7.58, 1          7.45        0.207      -48.07           -48.59           -48.59       -104.2      1.72
fast_cold  8.78, 7          8.81        0.338      -40.47           -40.48           -40.90       -93.7       0.34
fast_hot   9.19, 7          9.18        0.245      -43.89           -43.92           -44.46       -95.1       0.11
=========  ===============  ==========  =========  ===============  ===============  ===========  ==========  =====

The model picks the same frequency code as the trim search at every corner, and the
transistor runs' vpp was 0.338 V at typ, 0.210 V at slow_hot, 0.353 V at fast_cold and
0.247 V at fast_hot. A burst of the train starts 0.95 mV and 3.2 mV above the idle level at typ and fast_cold and
6.4 mV and 7.4 mV under it at fast_hot and slow_hot, where the pass device has the least
headroom. The rail sensitivity of the ring is 1.86 (fast_hot) to 2.48 (fast_cold), and the
buffer's current moves 2.6 to 3.5 times as fast as vring.

The error budget splits the held code's deviation from 8.1 GHz into steps that add up, each
in percent as 100 times the natural logarithm of its ratio: process (the schematic ring at
code 0 and the trim point against the target), extraction, trim step (the searched code
against code 0), supply (the corner's supply at 27 C), temperature (the corner), rail (the
burst's droop and the burst before it) and filter (the output peak against three times the
ring). Their sum is the model's deviation, and the transistor run's deviation differs from
it by the model's error, which the specification bounds at 5%.

=========  =======  ==========  =====  ======  ===========  ====  ======  =====  ========
Corner     Process  Extraction  Trim   Supply  Temperature  Rail  Filter  Sum    Measured
=========  =======  ==========  =====  ======  ===========  ====  ======  =====  ========
typ        +51.1    -15.7       -33.0  0.0     0.0          -3.3  -0.2    -1.1   -1.2
slow_hot   +25.3    -17.8       -7.5   -1.6    +3.6         -3.3  -7.0    -8.4   -6.6
fast_cold  +69.7    -13.9       -41.7  +0.5    -1.2         -2.6  -2.5    +8.4   +8.1
fast_hot   +69.7    -13.9       -41.7  +0.5    +4.6         -4.2  -2.5    +12.5  +12.6
=========  =======  ==========  =====  ======  ===========  ====  ======  =====  ========

The process term is taken at code 0, so the trim term takes most of it back. The extracted wiring slows the ring by 14% to 18%, which the trim absorbs. The droop
of one burst and the deficit left by the burst before it cost 2.6% to 4.2%.

Blocks
------

glitch_gen
~~~~~~~~~~

glitch_gen buffers the trigger with an inverter pair on vdd and sends it down a delay chain of
three inverters on vring, with one switched capacitor for each width bit. A cross-coupled level
shifter brings the delayed edge back to vdd, and a NAND of the trigger and the delayed copy
drives a tapered three-stage gate driver into the ring footers. The gate therefore lasts from
the rising trigger edge until the delayed edge arrives. Because the chain runs on vring, a held
code moves with vring's level and with temperature, and by only 2.4% to 3.3% from 1.08 V to
1.32 V (``make crossings`` on 2026-12-23).

The glitch bench runs the cell on an ideal 1.00 V vring at each corner's vdd, with pulse_core
as its load, and measures the second gate pulse of each of the eight width codes. Rise and fall
are the slowest 20% to 80% gate edges over the codes. The table comes from single-corner runs of
the glitch bench on 2026-12-24 (``signoff sim signoff/agrip.toml glitch --corner CORNER``). At
slow_cold the bench gives no widths, because its operating point fails there (see Open items).

=========  ======  ======  ======  ======  ======  ======  ======  ======  =========  =========
Corner     Code 0  Code 1  Code 2  Code 3  Code 4  Code 5  Code 6  Code 7  Rise (ps)  Fall (ps)
=========  ======  ======  ======  ======  ======  ======  ======  ======  =========  =========
typ        0.627   0.710   0.803   0.889   0.961   1.044   1.161   1.247   32.7       32.1
slow_hot   0.810   0.928   1.050   1.174   1.280   1.398   1.555   1.679   49.3       49.7
fast_cold  0.479   0.540   0.597   0.660   0.721   0.781   0.854   0.917   22.5       22.8
fast_hot   0.462   0.519   0.568   0.630   0.689   0.746   0.813   0.875   26.3       28.4
=========  ======  ======  ======  ======  ======  ======  ======  ======  =========  =========

The widths are in ns. On ring_supply's rail the gate differs from these figures, since the
rail sits near but not at 1.00 V and droops while the ring runs (see Trim for the held codes).

In the same runs the cell drew at most 2.30 uA at idle (fast_hot) and 2.14 pJ in one period
at code 7 and typ, and its off trim plates stayed between -0.022 V and 1.043 V.

ring_supply
~~~~~~~~~~~

ring_supply makes vring from vdd and is always on. Its reference adds the PTAT drop across an
rsil resistor to the voltage of an NMOS diode in weak inversion, and runs from vring itself.
The feedback divider carries the level code rtrim: each bit shorts or opens a segment above
the feedback tap, so eight levels lie about 3% apart. A cascoded error amplifier drives a
36 um PMOS pass device through a small diode-loaded chain. 454 pF of decoupling (four 100 pF
PMOS with a 54 pF MIM plate placed over them) carries each burst, which the loop cannot
follow. A start-up path holds the pass device on until the reference carries current, and a
sink pulls vring down when the pass device carries under about 1.6 uA, as it does when vring
has risen to vdd at power-up. ready rises once vring has stayed within 2% of its level, from
above and from below, for about 3 us, and never while the start-up path or the sink is on.
The ring_supply bench steps the level code from 0 to 7 and chooses the code nearest 1.00 V,
then at that code ramps vdd in 1 us, fires one burst and twelve at 20 MHz at frequency code
7, steps vdd from 1.08 V to 1.32 V, and breaks the loop at idle and at the train's mean load
of 80 uA.

=========  ====  =========  ========  =========  =========  ===========  ==========  ==========  =========
Corner     Code  vring (V)  Line (%)  Droop (%)  Idle (uA)  PM (deg)     Start (us)  Ready (us)  Train (%)
=========  ====  =========  ========  =========  =========  ===========  ==========  ==========  =========
typ        4     1.013      0.070     1.49       11.5       59.0 / 49.7  4.79        8.94        0.74
slow_hot   1     1.003      0.054     1.18       9.21       64.7 / 77.4  7.49        10.06       1.61
slow_cold  1     1.007      0.007     1.12       9.22       54.7 / 65.6  3.95        10.64       0.71
fast_cold  6     0.997      0.010     1.56       15.2       54.9 / 56.8  3.63        7.18        0.23
fast_hot   6     1.001      0.148     1.62       20.2       66.7 / 79.4  6.16        8.26        1.86
=========  ====  =========  ========  =========  =========  ===========  ==========  ==========  =========

Code is the level code at the corner's own supply and temperature. Idle is the current from
vdd with the idle draw of the core included, PM is the phase margin at idle and under 80 uA,
Ready is the time from the start of the ramp until ready rises, and Train is the deepest
burst-start level of the 20 MHz train under idle. ready was never high before the first burst
while vring was more than 2% off. The figures come from the ring_supply bench of ``make check``
on 2026-12-23 with the extracted core. The train, droop and fast_hot quiescent rows are not
met (see Open items). At 1.2 V and 27 C the eight levels span 0.972 to 1.194 V on ss, 0.894 to
1.103 V on tt, 0.826 to 1.021 V on ff, 0.947 to 1.165 V on sf and 0.843 to 1.043 V on fs
(schematic runs of the same bench). At ff with worst-case passives, 1.2 V and 27 C, no code
lands within 1.6% of 1.00 V: code 7 gives 0.981 V, 1.9% low (the pulse bench's rail search at
that point, 2026-12-24).

ring_osc
~~~~~~~~

ring_osc is in pulse_core. Its three stages (39 um NMOS, 58.5 um PMOS) run on vring, each with
its own 78 um footer and a 180 um rsil (2.4 kohm at typ) across it that a transmission gate
opens at idle. The stages have the same devices and loads, and the held pattern differs only
in the holders' gate nets. While the gate is low, n1 and n3 are held at vring and n2 at vss,
so every node makes its first full transition within three stage delays of the gate. A
decoder on vring turns ftrim into a thermometer code that switches in one to seven cap_cmim
elements of growing size on each node, through NMOS switches sized with their plates. Off
plates on n1 and n3 are held at vring by weak keepers, and those on n2 at vss by their off
switches, so an off plate idles at the rail that its node leaves first.

In the searches of the clean-clone ``.ci/run`` of commit 2f8a9f7 on 2026-12-24 (extracted
core, 1.2 V and 27 C) three times the ring runs at 9.16, 8.61 and 8.01 GHz at codes 3 to 5 on
tt (7.43 GHz at code 6 in ``make check`` of 2026-12-23), 8.42, 7.81, 7.26 and 6.74 GHz at
codes 0 to 3 on ss and 9.01 GHz at code 7 on ff. A step is therefore 7.5 to 7.8% on ss, 6.4 to
7.8% on tt and 6.1 to 6.8% on ff (ff's steps from ``make check`` of 2026-12-23), and neither
ss at its fastest code nor ff at its slowest reaches 8.1 GHz. The startup bench gives 194.2 ps
at typ and 211.2 ps at slow_hot for the third node's first transition.

out_buffer
~~~~~~~~~~

out_buffer is in pulse_core. Each ring phase is squared by two inverters on vring and drives
a 40 um common-source NMOS, which reaches the shared drain through a 48 um thin-oxide cascode
with its gate at vdd and sits on a 40 um NMOS switch with an 80 fF plate on its source. The
currents of the three paths cancel at the ring frequency and its second harmonic and add at
the third. The switches close on the gate ANDed with a copy delayed by two inverters, once
every phase has made its first transition, and open when the gate falls, through a 0.96 kohm
rsil in the driver's pull-down, so that the drain current's DC part does not stop at once in
L1. The pulse bench prints the largest voltage across any two terminals of the cascode,
amplifier and switch devices. It is the cascode's drain against the substrate, because the
drain swings over vdd on every cycle, and it exceeds the thin-oxide rating of 1.65 V at typ
and at the fast corners (see Open items).

shaping_filter
~~~~~~~~~~~~~~

shaping_filter is a coupled-resonator bandpass filter outside the drawn core.

=======  ========  =======================================================
Element  Value     Place
=======  ========  =======================================================
L1       1.471 nH  vdd to drain, with 4.93 ohm in series (Q 15 at 8 GHz)
Cc       0.17 pF   drain to rfout, cap_cmim
L2       0.41 nH   rfout to vss, with 1.37 ohm in series (Q 15 at 8 GHz)
C2       0.90 pF   rfout to vss, cap_cmim, in parallel with the 100 fF pad
=======  ========  =======================================================

The three cascode drains and their wire are the drain resonator's capacitance. The inductors
are ideal with a series resistance, because the kit has no inductor model for ngspice, so a
drawn inductor must be checked for its own value, Q and self-resonance. Any branch that you
add across Cc must carry its own series cap_cmim, since an inductor there closes a DC path
from vdd through L1 and L2 to vss, and its series resonance must stay outside 0.96 to
1.61 GHz. The extracted drain carries about 57 fF of wiring. A scratch run at slow_hot with
L1 lowered to 1.25 nH for it gave the same vpp with the first switch delay (0.187 V against
0.181 to 0.194 V), so the
filter was kept.

Layout of pulse_core
~~~~~~~~~~~~~~~~~~~~

.. figure:: pulse_core_layout.png

   pulse_core as drawn by ``layout/pulse_core.py`` and pictured by ``make layout_png``.

pulse_core has three identical tiles side by side, each with its bank plates, the bank's
switches and keepers, the feedback resistor, the ring stage, the squarers and the buffer path,
over the frequency decoder and the switch timing and driver. The ring nodes run on unshielded
Metal5 tracks of the same length, and vring and vss reach every row from straps on both
sides, sized for under 2 mV of drop. In ``make check`` on 2026-12-23 the drawn core passed
DRC and LVS (density and antenna rules were not run), its area was 21558 um2 and the
extraction held 1744 fF of wiring capacitance and no wire resistance. The phases bench
(extracted core alone on a fixed 1.00 V vring at frequency code 3, typ) measured 54.2 to
55.1 fF of wiring on each ring node, intervals of 109.0, 108.5 and 108.6 ps (0.46% apart),
and the drain's component at the ring frequency 60.9 dB under its third harmonic. glitch_gen,
ring_supply and shaping_filter are not drawn.

Power-up
--------

When vdd comes up, ring_supply starts by itself, and glitch_gen holds the gate low until
ready rises (7.2 to 10.6 us after the start of a 1 us ramp in the ring_supply bench). The
power-up bench ramps vdd in 1 us with the searched codes on the trim pins and applies a
trigger edge every microsecond from 1 us to 12 us. In the single-corner runs of 2026-12-23 no
edge gave a burst before ready rose, the first burst came at 8 us (fast_cold), 9 us (typ and
fast_hot) and 11 us (slow_hot and slow_cold), and every corner fired one burst at 12 us. Every
burst met the pulse rows but the five at fast_cold, whose envelope of 1.21 ns misses the
1.2 ns row.

Triggers outside the conditions
-------------------------------

Every bench drives the trigger from a 50 ohm source with 50 ps edges, high for 10 ns. The
gate cannot outlast the trigger's high time, so a shorter trigger shortens the burst, and the
shortest trigger high time that still gives a burst within the rows was not measured in this
revision. Rising edges closer than 50 ns were not run. In the ring_supply bench's 20 MHz train
the deepest burst-start level of vring lies 0.23% (fast_cold) to 1.86% (fast_hot) under idle,
and ``make train``, which judges each burst of a 20-burst train against the second, was not
run on this revision. Triggers during the vdd ramp give no burst until ready rises (see
Power-up). Slow trigger edges and trigger levels other than 0 V and vdd were not run.

Open items
----------

The open items are listed in ``signoff/pending``, which the sign-off prints, each with its
figure and reason. In short:

=============================  ===============================================================
Item                           Figure and reason
=============================  ===============================================================
Envelope                       1.214 ns at fast_cold against 1.2 ns, since the buffer
                               switches now close sooner; the first delay sizes gave
                               1.105 ns there and 0.181 V at slow_hot.
energy                         21.77 pJ at typ against 20 pJ, from the wider ring stages
                               and the longer drive.
Output device stress           1.67 V (typ) to 1.81 V (fast_cold) from the cascode's drain to
                               the substrate against 1.65 V.
Second lobe                    7.6 dB under the peak at fast_hot and 8.8 dB at fast_cold.
20 MHz line and mask           each burst's line reaches -40.47 dBm/MHz at fast_cold and
                               -40.60 dBm/MHz at tt, 1.32 V, -40 C, and the model's train
                               -40.90 dBm/MHz at fast_cold, against -41.3 dBm/MHz; a shorter
                               ff gate meets it but lowers the fast_hot second lobe to about
                               5.4 dB. The model's line lies 0.52 dB under the transistors'
                               at slow_hot against 0.5 dB.
ring_supply                    train 0.23% to 1.86% against 0.4%, droop 1.12% to 1.62%
                               against 1%, quiescent 20.23 uA at fast_hot against 20 uA.
Power-up                       the five bursts after ready at fast_cold miss the envelope
                               row.
slow_cold                      the whole circuit's operating point at ss, -40 C and 1.08 V
                               does not converge on the drawn core, so the pulse, model,
                               startup and glitch rows are not measured there.
Dither mode                    the trigger input, the PN dither and its logic are not built.
20 MHz train                   over 20 bursts the peak moves by up to +4.09% from the second
                               burst's at slow_hot, and vring dips by up to 3.41% at fast_hot
                               (``make train`` on 2026-12-24, results/train.md).
Crossings                      ff misses the envelope row at three of its four crossings,
                               up to 1.31 ns at 1.08 V and -40 C, ff and tt miss the mask at
                               1.32 V and -40 C, and ss at -40 C does not run (``make
                               crossings`` on 2026-12-24). ring_supply's margin under 80 uA
                               misses at three cold, high-supply crossings, ready falls again
                               at ss, 1.32 V, -40 C, and ff with worst-case passives has no
                               rail code within 1.6% (single-point runs of 2026-12-24).
Runs not made                  ``make crossings_blocks``, ``make spectra``, ``make recorded``
                               and ``make ring_vring`` were not run on this revision, and
                               their files in results/ come from revision 2.
=============================  ===============================================================
