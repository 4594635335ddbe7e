Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it
by hand. A second review of the plan added one case (S1). The table keeps each finding with
its failing case, its severity, the fix taken and the test or run that covers it. Coverage
says plainly where a run is still missing or a row is still unmet. The rows that are unmet
stand in the list of open items with their figures.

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
     - Frequency target moved to the middle of the measured drift window (8.3 GHz). The
       transmission zero was simulated and not fitted (see Transmission zero in the shaping filter, in Design failures).
     - ``make ring``: -22.3% at slow_hot, +21.9% at fast_cold with
       code 0 held. ``make recorded`` runs slow_hot with code 1, one step low, and gives
       1.4 dB. Rejection at the slow corners is unmet.
   * - R2
     - At slow_cold the stage may have too little gain to oscillate.
     - fatal until shown
     - Stages and rsil sized at slow_cold for gm R of at least 12.
     - The ring bench prints gm R for each stage at every corner (12.9 at slow_cold). The
       startup row at slow_cold is unmet.
   * - R3
     - The ring's speed floor has no budget.
     - serious
     - Node capacitance budget beside the devices. Ring characterised alone first. The trim
       bank is sized for the fast process only, because a bank of 1.5 to 1 slows every code.
     - ``make ring``. The slow process runs at 5.94 GHz at code 0 (1.2 V, 27 C), so the peak
       row misses at the slow corners.
   * - R4
     - Drive differs by about 2.7 between slow_hot and fast_cold, so the fast_cold line of a
       20 MHz train can exceed the mask.
     - serious
     - The 300 mV stretch may stay unmet. The buffer is not yet sized to compress.
     - vpp is printed at every corner. The mask rows need the model, which is not built, so
       this case is not covered yet.
   * - R5
     - An off trim plate idling at 0 V is pushed below ground at each burst start and turns
       its switch on.
     - serious
     - Ring trim plates switch to vdd through PMOS devices. In glitch_gen the plate of
       chain1 (falls first) idles at vdd and the plate of chain2 (rises first) at vss.
     - ``make recorded``: fast_cold at codes 0 and 7 give the same peak on both bursts
       within 50 MHz, and the off plate of code 0 stays between 0.30 and 1.36 V at 1.32 V.
       The glitch bench prints the off plate range.
   * - R6
     - The buffer conducts at full drive before the ring starts and rings the filter at its
       own frequency.
     - serious
     - Buffer switch closed two inverter delays after the footer.
     - ``make pulse PULSE_CORNER=fast_cold`` plots the output and drain of the second
       burst at fast_cold. model_agreement is not built, so the model side of the case is
       not covered yet.
   * - R7
     - Start-up and trim judged from the first burst after DC, a state that a train never
       reaches.
     - serious
     - Every start-up and trim figure comes from the second of two pulses 50 ns apart.
     - startup, core_startup and the pulse bench's trim search.
   * - R8
     - The trim search can run at the wrong temperature or supply unseen.
     - serious
     - Codes set by alter without reset. Every analysis is compared with its intended
       temperature and measured vdd, and the bench exits non-zero on a difference.
     - Planted fault ``pulse_search_temperature`` (the search no longer sets its
       temperature), caught by ``tests/test_pulse_bench.py``. A unit test rejects a log
       whose search ran at the wrong temperature.
   * - R9
     - A glitch generator that fires on the falling edge passes every row.
     - serious
     - Trigger high for 10 ns. A burst outside 0.5 ns after a rising edge counts against
       the edge before it.
     - Unit test of the burst counter on a record with a burst on a falling edge, which
       reads 2.
   * - R10
     - Circuit faults in the drawn core stop working once it is drawn.
     - serious
     - Circuit faults sit in glitch_gen and shaping_filter.
     - Planted faults ``glitch_gen_last_inverter`` (idle) and ``filter_bare_zero_inductor``
       (filter_dc) in the faults check of ``signoff run``.
   * - R11
     - The width target was a tie at typ, and the slow process stretches the pulse towards
       the duration limit.
     - serious for duration
     - Width codes 0.35 to 0.50 ns in 0.05 ns steps at typ, and the widest code of at most
       0.475 ns is chosen.
     - The glitch bench (0.350, 0.400, 0.449, 0.502 ns at typ). The pulse bench prints the
       width code for each mismatch sample and the duration at every corner.
   * - R12
     - The run-time estimate left out faults and layout checks.
     - minor
     - None needed yet. The core is not drawn.
     - CI's run time is printed by ``.ci/run`` and recorded in the README (7.5 minutes on
       8 cores, with no layout checks yet).
   * - S1
     - An inductor across the coupling capacitor, as the plan's remedy for rejection,
       closes a DC path vdd, L1, inductor, L2, vss and draws tens of mA.
     - fatal for idle
     - Any branch across the coupling capacitor carries its own series cap_cmim, with its
       series resonance outside 0.96 to 1.61 GHz. Such a branch (Lz 4.91 nH, Cz 0.57 pF)
       was simulated and is not fitted, because it halved the output at typ.
     - Row filter_dc (DC current through the filter at every corner) and planted fault
       ``filter_bare_zero_inductor``, which adds a bare inductor and must fail filter_dc.
