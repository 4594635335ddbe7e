Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it
by hand. A second review of the plan added one case (S1). The first cut missed the slow
corners, and the plan was revised (revision 2: a ring near 2.8 GHz on its own regulated
rail, three phases combined at three times its frequency). That revision was reviewed in
the same way and added R13 to R20. Revision 2 was then measured at a review, which found
R21 to R25, and the plan of revision 3 was read by one reviewer, who found R26 to R30. M1 was found later on the built revision 3. The table keeps each finding with its failing case, its
severity, the fix taken and the test or run that covers it. Coverage says plainly where a
run is still missing or a row is still unmet, and those rows stand in the list of open
items with their figures.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and coverage
   * - R1
     - The held trim drifts about -23% at slow_hot and +21% at fast_cold, and at -18% or
       more the rejection in 4.9 to 5.9 GHz falls under 10 dB.
     - fatal for rejection
     - Revision 2 puts the ring on vring (R14), which leaves temperature as the drift. The
       frequency target is 8.1 GHz, the geometric middle of the window.
     - ``make ring_vring`` (code 0 at 1.00 V moves -2.2% to +3.1% over -40 to 125 C) and
       ``make crossings`` (held code at 1.08 and 1.32 V, -40 and 125 C on each process).
   * - R2
     - At slow_cold the stage may have too little gain to oscillate.
     - fatal until shown
     - Revision 2 starts the ring from a held pattern (R16), so the start no longer rests
       on small-signal gain at the trip point.
     - ``make ring_vring`` and the startup row at slow_cold.
   * - R3
     - The ring's speed floor has no budget.
     - serious
     - Ring characterised against vring before the blocks were sized. Stages of 20 um and
       30 um, large against the squarer and bank loads.
     - ``make ring_vring``: ss code 0 runs at 2.82 GHz at 1.00 V and 27 C, an output of
       8.5 GHz.
   * - R4
     - Drive differs by about 2.7 between slow_hot and fast_cold, so the fast_cold line of a
       20 MHz train can exceed the mask.
     - serious
     - See R19. The binding line is held by the model's train spectrum at every corner.
     - vpp is printed at every corner, and the model bench prints fcc_uwb with its margin at
       every corner: 10.1 dB at fast_cold and 4.1 dB at slow_cold, the least, in ``make
       check`` on 2026-12-23 with the 0.17 pF coupling capacitor.
   * - R5
     - An off trim plate idling at 0 V is pushed below ground at each burst start and turns
       its switch on.
     - serious
     - Off plates idle at the rail that their node leaves first: PMOS switches to vring on
       n1 and n3 (idle at vring, fall first), NMOS switches to vss on n2 (idle at vss, rises
       first). PMOS switch gates are driven from vring, so an off switch does not leak gate
       current into its plate. glitch_gen follows the same rule.
     - The glitch bench checks its off plates against the rails. ``make recorded`` prints
       the range of one off ring plate at fast_cold.
   * - R6
     - The buffer conducts at full drive before the ring starts and rings the filter at its
       own frequency.
     - serious
     - The buffer switches close about 150 ps after the gate (two inverters and a NAND of
       the gate and its delayed copy), when every phase has made its first transition.
     - ``make pulse PULSE_CORNER=fast_cold`` plots output and drain. The model takes the
       drain current of a block run with the delayed switch, its step included (5.1 to
       6.5 mA during conduction), and model_agreement holds within 0.62% at every corner
       (typ the largest) in ``make check`` on 2026-12-23.
   * - R7
     - Start-up and trim judged from the first burst after DC, a state that a train never
       reaches.
     - serious
     - Every start-up and trim figure comes from the second of two bursts 50 ns apart.
     - startup, core_startup and the trim search of the pulse bench.
   * - R8
     - The trim search can run at the wrong temperature or supply unseen.
     - serious
     - Codes set by alter without reset. Every analysis is compared with its intended
       temperature and measured vdd, and the bench exits non-zero on a difference.
     - Planted fault ``pulse_search_temperature`` (the search no longer sets its
       temperature), caught by ``tests/test_pulse_bench.py``.
   * - R9
     - A glitch generator that fires on the falling edge passes every row.
     - serious
     - Trigger high for 10 ns. A burst outside 0.5 ns after a rising edge counts against
       the edge before it.
     - Unit test of the burst counter on a record with a burst on a falling edge.
   * - R10
     - Circuit faults in the drawn core stop working once it is drawn.
     - serious
     - Circuit faults sit in glitch_gen and shaping_filter. The layout fault changes the
       layout script and rebuilds the GDS.
     - Planted faults ``glitch_gen_last_inverter`` (gate_idle, the gate's idle level on the
       glitch bench), ``filter_bare_zero_inductor`` (filter_dc) and ``layout_cut_feedback``
       (lvs) in the faults checks.
   * - R11
     - The width target was a tie at typ, and the slow process stretches the pulse towards
       the duration limit.
     - serious for duration
     - Width codes 0.63, 0.86, 0.97 and 1.21 ns at typ, with the target (0.85 ns) at a
       code and not between two. The chain runs on vring, so a held code moves with
       temperature only.
     - The glitch bench. The pulse bench prints the width code and the duration at every
       corner and for each mismatch sample.
   * - R12
     - The run-time estimate left out faults and layout checks.
     - minor
     - Each code walk measures code 3 and starts again from the code that the step per
       code predicts; the frequency walk takes code 3 from the width search's own run. The
       benches of one die hold the codes of one search through its record. Runs leave the
       step to the truncation error with trtol=1 and a 400 ps limit, and use KLU.
     - CI's run time, printed by ``.ci/run`` and recorded in the README. The record's
       key and the predicted walks have tests of their own (``tests/test_trim_record.py``).
   * - S1
     - An inductor across the coupling capacitor, as the plan's remedy for rejection,
       closes a DC path vdd, L1, inductor, L2, vss and draws tens of mA.
     - fatal for idle
     - Any branch across the coupling capacitor carries its own series cap_cmim, with its
       series resonance outside 0.96 to 1.61 GHz.
     - Row filter_dc and planted fault ``filter_bare_zero_inductor``.
   * - R13
     - The ring cannot run at the output frequency: a bare ring of the first cut makes
       5.36 GHz at ss, 1.08 V, 125 C.
     - fatal for peak, vpp and rejection at the slow corners
     - Three phases, each squared by two inverters, drive three common-source devices on
       one drain, so the output runs at three times the ring.
     - ``make ring_vring``, and the pulse bench's peak at the slow corners.
   * - R14
     - A held code on vdd drifts 1.49 to 1.63 over supply and temperature, as wide as the
       window.
     - fatal for peak and rejection at the crossings
     - The ring, its squarers, the switch driver and the glitch delay chain run on vring
       from ring_supply.
     - ``make crossings`` (results/crossings.md, 2026-12-23, pulse_core extracted): the held-code
       spread over both bursts is 1.148 on ss, 1.164 on tt and 1.236 on ff, within the budget
       of 1.34. Three ff points miss vpp (0.183 to 0.184 V, the same cause as the fast
       corners' vpp row); they are listed in signoff/pending.
   * - R15
     - Figures read from residues pass rows.
     - serious (false pass)
     - Peak, rejection and duration are printed only for a burst that the counter found.
       The frequency search reads three times the ring frequency from the ring nodes'
       edges, not the output's spectral peak, which at a mismatch sample read higher for
       a slower code because a burst of under two ring periods peaks at the filter's
       centre (design failures, Frequency search misread at a mismatch sample).
     - Unit tests ``test_residue_gives_no_burst_figures`` and
       ``test_counted_burst_gives_every_figure``. A corner without a burst prints no
       peak, so its row is not measured and fails. Unit tests
       ``test_ring_third_harmonic_reads_three_times_the_ring``,
       ``test_ring_third_harmonic_falls_with_a_slower_ring`` and
       ``test_ring_third_harmonic_refuses_a_ring_that_does_not_run``.
   * - R16
     - The start-up row binds a slow ring when it starts from an all-high idle.
     - fatal until shown
     - A held idle pattern (n1 and n3 at vring, n2 at vss) with one footer per stage, and
       transmission gates that open the rsil paths at idle. The measure counts a node's
       first transition from idle that covers 80% of the settled swing.
     - ``make ring_vring``: at most 209 ps for code 0 on every process and 210 ps at ff
       code 7. The startup row runs the trimmed code at five corners and eight mismatch
       samples, core_startup on the extraction.
   * - R17
     - Bursts too short, and the switch left on after the footer.
     - fatal for rejection and vpp
     - The switches close on the gate ANDed with its delayed copy and open with the gate.
       The delay chain runs on vring, and the width target is 0.85 ns.
     - The pulse bench at every corner, and ``make pulse PULSE_CORNER=fast_cold``.
   * - R18
     - Squarers on vdd with inputs at vring waste energy and bend the duty.
     - serious
     - Squarers on vring with the ring stage's ratio (PMOS 1.5 times NMOS), at a fan-out
       of four.
     - ``make ring_vring`` prints the duty of each phase (0.494 to 0.518). The pulse bench
       prints energy_pj and energy_train_pj (20 MHz train); the train's figure is 1.12 to 1.27
       times the two-pulse one in ``signoff run signoff/agrip.toml`` on 2026-12-23, over the
       plan's 1.2 at typ and slow_cold (listed in signoff/pending). The idle row at fast_hot.
   * - R19
     - Amplitude spread against the mask.
     - serious (stretch against a binding row)
     - The switch driver runs on vring, so every switch sees the same gate level. A spread
       of at most 1.5 is not reached; three attempts are in the design failures (Amplitude
       spread between corners).
     - The README gives the ratio of the largest to the smallest vpp over the corners: 1.64
       in revision 2, and 1.69 in revision 3 (0.353 V at fast_cold over 0.209 V at slow_hot),
       where vring sits at 1.00 V on every process. fcc_uwb at fast_cold is then
       -41.6 dBm/MHz in the model bench (2026-12-23), 0.3 dB under the mask, and the
       schematic core's larger bursts put it at -38.6 dBm/MHz there (design failures, Mask at
       the fast corners).
   * - R20
     - The temperature term does not hold at a fixed vring below 1.0 V.
     - fatal for peak at 0.9 to 0.95 V
     - vring is aimed at 1.00 V and ring_supply meets its line regulation row. The
       reference's mirror devices were scaled up, which cut the level's spread over
       mismatch from 36 mV to 12 mV (standard deviation of eight samples). The level still
       follows the process (0.983 V on ss, 0.839 V on ff at 27 C), which a reference of MOS
       and rsil alone cannot hold without trim. The fast corners' amplitude rows that this
       moves are open.
     - ``make ring_vring`` (at 0.95 V code 0 moves up to +6.2%, at 1.00 V at most +3.1%),
       the ring_supply bench, and ``make crossings``.

   * - R21
     - The rail follows the process: 0.985 V (ss), 0.907 V (tt) and 0.840 V (ff) at 1.2 V
       and 27 C, so vpp at the fast corners was 0.183 to 0.184 V.
     - fatal for vpp
     - ring_supply has a 3-bit level code rtrim on the feedback divider, about 3% a step,
       chosen first by the trim search from an idle transient.
     - The ring_supply bench prints the level at each code, and the pulse bench prints the
       rail code and its error at every corner and over eight typ mismatch samples (rows
       rail_trim and rail_trim_mismatch). sf and fs were run only in the ring_supply bench
       (the levels are in the datasheet, under ring_supply).
   * - R22
     - The burst was mostly built after the gate fell, by the switches' kick in L1.
     - serious
     - The switch driver's pull-down goes through an rsil, so the switches open over about
       one ring period, and the filter was retuned 2.5% lower for the cascoded drain.
     - The pulse bench prints vpp while the gate is high and its share of the burst (row
       gate_fill, at least 0.8) and the second spectral lobe (row second_lobe, at least
       10 dB) for both bursts at every corner.
   * - R23
     - The drain overstresses the thin-oxide devices.
     - serious (reliability)
     - A thin-oxide cascode with its gate at vdd on each amplifier. It holds the amplifier
       and switch, but its own drain swings to 1.78 V (typ) and 2.05 V (fast_cold) against
       the substrate, so the rating across any two terminals is not met. A thick-oxide
       cascode carries too little current at 1.08 V (design failures, Output device stress).
     - The pulse bench prints the largest voltage across any two terminals of the cascode,
       amplifier and switch devices (row output_stress, at most 1.65 V). Not met, listed in
       the open items.
   * - R24
     - The rail sags in a 20 MHz train.
     - serious
     - The pass gate is driven through a diode-loaded chain and the error amplifier is
       cascoded, which raised the idle crossover from 0.71 to about 1.1 MHz. The 0.4% is not
       reached at slow_hot, where 80 mV of headroom keeps the pass device out of saturation
       (design failures, Rail in a train).
     - The ring_supply bench prints the deepest burst-start level (row ring_supply_train)
       and both phase margins at every corner. Not met at slow_hot and fast_hot, listed.
       ``make train`` was not run on this revision.
   * - R25
     - A trigger soon after power-up gave a burst out of specification, and the drawn
       phases were unbalanced.
     - serious
     - ready holds glitch_gen's gate low until the rail has settled (see R28). The core was
       redrawn as three identical tiles with node tracks of the same length and neighbours,
       and vring and vss straps from both sides sized for under 2 mV.
     - The power-up bench at every corner (rows powerup_bursts and powerup_last_edge), and
       the phases bench on the extracted core at typ (rows phase_spread and
       drain_fundamental).
   * - R26
     - Two width bits cannot hold the gate on a flat rail.
     - serious for vpp
     - A third width bit, wtrim2, with binary plates on the three chain stages.
     - The glitch bench runs all eight codes, and the pulse bench prints the chosen width
       code at every corner and sample. ss picks code 0 with no code to spare on the short
       side, because the eight codes span 1.9 and the processes 1.8.
   * - R27
     - A binary bank breaks the trim-step budget on a flat rail.
     - serious
     - The 3-bit frequency code is decoded to seven elements of growing size on NMOS
       switches, switched in code order, for about equal frequency ratios.
     - The pulse bench's search prints each code's frequency. ``make crossings`` and
       ``make ring_vring`` were not rerun on this revision, so the held-code spread per
       process is not measured.
   * - R28
     - ready can rise while vring sits at vdd.
     - serious
     - A window of 2% on each side of the feedback tap, read against vref, a timer of
       about 3 us that restarts whenever vring leaves the window, the start-up override is
       on or the sink is on.
     - The ring_supply bench (row ring_supply_ready_early, ready high before the first
       burst while vring is more than 2% off) and the power-up bench at every corner.
   * - R29
     - The dither code changes with an edge inside the delay line.
     - serious for the dither mode
     - Not built in this revision; the dither mode comes with the trigger input.
     - None yet, listed in the open items.
   * - R30
     - A thick-oxide pass device with its gate at vdd passes no high level.
     - fatal for the 3.3 V trigger
     - Not built in this revision.
     - None yet, listed in the open items.
   * - M1
     - The model's train line read up to 3.3 dB under the transistor bursts, which miss the
       mask at fast_cold.
     - serious
     - The model plays the device current on the drooping rail.
     - Rows uwb_line and uwb_line_agreement; the mask miss is open.

Choices from the ring characterisation
--------------------------------------

``make ring_vring`` (results/ring_vring.md) ran the loaded ring, with its squarers and the
filter on the drain, against an ideal vring of 0.95, 1.00 and 1.05 V at -40, 27 and 125 C
on ss, tt and ff, before the other blocks were sized. The choices taken from it are these.

- Start. The held idle pattern was tried first and kept. Every node makes its first full
  transition within 209 ps at code 0 on every process, and within 210 ps at ff code 7, the
  slowest code that the trim picks on ff. On ss the trim picks code 0 or 1, so ss code 7
  (397 ps at -40 C and 0.95 V) is never a held code.
- vring level. At 1.00 V code 0 moves -2.1% to +3.1% (ss), -2.2% to +2.4% (tt) and -1.5%
  to +1.1% (ff) over -40 to 125 C, about as little as the bare ring of the plan. At 0.95 V
  the same codes move up to +6.2%, so vring is set to 1.00 V.
- Flatness. The frequency moves 2.1 (ff) to 2.8 (ss) times as fast as vring at code 0 and
  up to 3.45 times at ss code 7. vring must therefore hold within 0.25% over supply (0.7%
  of frequency) and 0.5% over temperature (1.4%), which are ring_supply's rows.
- Bank. Seven units of 25.2 fF span 2.02 (ss), 1.84 (tt) and 1.69 (ff) at 1.00 V and 27 C.
  ff code 7 runs at 2.72 GHz, an output of 8.15 GHz, so the bank reaches the target on the
  fastest process with about 1% to spare. The first binary step is the largest, 10%
  (ff) to 14.5% (ss), so the trim step term is up to +-7% on ss, more than the plan's
  +-5.5%. Code 7 drifts -4.4% to +5.9% with temperature on ff, because the bank switches'
  on-resistance is a sizeable share of a unit's reactance. Both stay within the held-code
  budget as a whole and are checked by ``make crossings``.
