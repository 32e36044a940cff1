Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, and a second set of cases came later from a reading of the plan and the specification. Each row is a failing case that was shown on the plan, with its fix and what covers it now. "Not built yet" means the test or run that will cover it belongs to a part that does not exist yet, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - I and Q taken from adjacent stages are 45 degrees apart, so the doubler gives 25% duty.
     - serious
     - I is stage 1 and Q stage 3. Stages 2 and 4 carry a dummy doubler and tap dummies (``quad_core``).
     - ``ring`` bench prints ``stage_phase_deg`` at every corner. The ``quadrature`` and untrimmed duty rows are not built yet.
   * - R2
     - Band search with the proportional path closed locks on any band within 10%, so the search ends codes short.
     - serious
     - ``pfd`` and ``cp_filter`` have a ``hold`` input that resets the PFD, gates the pump and ties ``vprop`` to ``vprop_ref``.
     - ``cp_filter`` bench prints ``hold_offset_mv`` with a 10% frequency error. The logic-bench case at a band edge and the model assertion are not built yet.
   * - R3
     - A truncating search leaves the target a full band step (8.3%) above band 0, beyond a ±8% integral DAC.
     - serious
     - ``int_dac`` spans 0 to 24% of ``Iband`` about 0.88 ``Iband`` (±12%). The final next-code window belongs to ``band_search``.
     - ``int_dac`` bench prints the full-scale current. The cold-start cases and the drift run are not built yet.
   * - R4
     - The replica-bias loop is a pole in the proportional path, so a 2 MHz crossover peaked by 2.3 to 3.2 dB.
     - serious
     - Crossover aimed at 1.3 MHz, replica and ``vbn`` poles at 10 MHz or more at ss_hot.
     - ``ring`` bench steps the proportional input and prints ``prop_step_pole_mhz``. The ``bandwidth``, ``peaking`` and ``model_agreement`` rows are not built yet.
   * - R5
     - A reference that stops after lock leaves ``lock`` high and the pump stuck, and nothing restarts.
     - serious
     - Sticky ``ref_dead`` in the feedback domain clears ``lock``, holds the pump and resets the reference logic.
     - Not built yet (``ref_monitor``, logic bench).
   * - R6
     - A reference dead from power-up is never reported because the bias waits for the sequencer.
     - serious
     - Bias and ring enabled from ``regs`` at reset release, band code 0, so the feedback clock runs.
     - Not built yet (logic bench, Icarus case, C bring-up).
   * - R7
     - A mode change leaves the loop railed and re-running the search overshoots ``clk_out``.
     - serious
     - Mode writes go through the sequencer, which holds the PFD, loads the divider at its terminal count and walks the band. ``div456`` takes a new mode only at its terminal count.
     - ``div456`` bench starts each mode from another mode's state. The logic-bench case is not built yet.
   * - R8
     - A 2.7 mW ring at 145 dB figure of merit and an 8-bit sigma-delta DAC give more than 12 ps.
     - serious
     - Ring budget 4.5 mW, ``int_dac`` of 10 bits with a pole near 3 MHz.
     - ``int_dac`` bench prints the pole. The noise budget is not built yet.
   * - R9
     - Flicker of one small nfet in the shared bias chain gives 15 to 17 ps through the loop.
     - serious
     - Shared mirrors are long pfet_01v8, and the DAC nfets have W·L·Vov² of 40 um²V² or more.
     - ``band_dac`` bench prints W·L·Vov². The ``.noise`` run of the bias chain is not built yet.
   * - R10
     - Ninety slow trim searches and a 4 us loop run overrun the CI time.
     - serious
     - Binary trim search, preset RC node, a loop run counted in reference cycles, and the deck's step control restored.
     - CI prints the wall and CPU time of every bench.
   * - R11
     - The cold-start budget left out tracking and the trim search.
     - serious
     - Binary duty search during tracking, 15.7 us in all.
     - Not built yet (``cold_start_lock`` row).
   * - R12
     - A top band at 700 MHz on the schematic leaves too little for extraction.
     - moderate
     - Top band aimed at 800 MHz at ss_hot on the schematic.
     - ``ring`` bench prints ``fmax_mhz`` at ss_hot. The extracted ring is not built yet.
   * - R13
     - Binary codes stepped on a running clock pass through far codes during bit skew.
     - moderate
     - Thermometer trim DAC of 31 units, top 3 ``int_dac`` bits as 7 units, every bit through ``code_regs``.
     - The closed-loop deck drives every code through ``code_regs``. The 15 to 16 trim step bench is not built yet.
   * - R14
     - A slow sampler resolution can change ``early`` at its own capture edge.
     - moderate
     - ``early`` is retimed by a kit flip-flop on the falling reference edge.
     - ``bb_sampler`` bench prints the resolution time. The logic-bench assertion is not built yet.
   * - R15
     - The sampler decision point follows gate delay and reaches 45 ps of static phase at ss_hot.
     - moderate
     - Matched buffers on ``ref`` and ``fb``, decision point budgeted at 20 ps.
     - ``bb_sampler`` bench prints ``decision_ps``. ``static_phase_error`` is measured by the loop bench.
   * - C1
     - A reference that starts late or returns restarts at acquisition from band 0, which the ±12% integral range cannot reach.
     - serious
     - After ``ref_dead`` the sequencer must restart at band search, with ``hold`` and reset driven from a live flag and the monitor's divider outside that reset.
     - Not built yet (sequencer, logic bench).
   * - C2
     - Hold released just after a feedback edge leaves 19 ns of error, and the bang-bang path pulls the wrong way until the loop slips.
     - serious
     - Restart the divider on a reference edge at hold release. ``fb`` is high for 40 to 60% of its period (``div456`` gives 49 to 51%).
     - ``div456`` bench prints the ``fb`` duty. The start-phase sweep of the cold-start bench is not built yet.
   * - C3
     - A loop bench that presets the lock code measures the preset, not the static phase error.
     - serious
     - The loop bench settles with a high gain for 25 cycles, then tracks with the normal gain, and fails when ``early`` does not take both values over the last 20 cycles.
     - ``loop`` bench.
   * - C4
     - Warming after lock at a band edge can use up the integral range, and no bench sees drift after lock.
     - serious
     - Bench ring drift at fixed codes over temperature and supply, and size the integral range for drift plus search error.
     - Not built yet (drift bench).
   * - C5
     - Averaged chopped decisions do not cancel a 25 mV comparator offset, so trimmed duty can be 1.4% off.
     - serious
     - ``duty_trim`` must find the code in each chop state and use the mean, during tracking too.
     - Not built yet (``duty_trim``, duty bench with mismatch).
