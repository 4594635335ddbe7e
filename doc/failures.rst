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
