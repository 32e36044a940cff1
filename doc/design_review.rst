Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan, R16 to R27 came from a second reading of the plan and a reading of the first closed loop's netlists and waveforms, R28 to R32 from a reading of the reworked loop's netlists, benches and CI waveforms, R33 to R38 from a reading of the logic and the fitted model, R39 to R44 from a reading of the drawn core and the flat gain, R45 from runs of the drawn core at slow process and -40 °C, and R46 from runs of the duty trim's tracking on transistors. Each row is a failing case that was shown on the plan, with its fix and what covers it now. "Not built yet" means the test or run that will cover it belongs to a part that does not exist yet, and the part stands in ``signoff/pending``.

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
     - ``ring`` bench prints ``stage_phase_deg`` at every corner (45.08, 45.06 and 45.20 degrees on the extracted core in the CI run). ``quadrature`` bench on the extracted core at 600 MHz, 20 mismatch samples a corner: worst 0.56, 0.68 and 0.69 degrees (rows ``quadrature_error`` and ``core_quadrature_error``), worst 0.54, 0.41 and 0.67 degrees in ``signoff run signoff/quad_core.toml`` on 7689d76, and the row ``core_iq_symmetry`` holds the capacitance difference between each I node and its Q twin to 2.4 fF (0.368 fF on this layout). ``duty`` bench: untrimmed duty at mid-code over 10 samples a corner (stretch row ``duty_untrimmed``, missed through output buffer mismatch).
   * - R2
     - Band search with the proportional path closed locks on any band within 10%, so the search ends codes short.
     - serious
     - ``pfd`` and ``cp_filter`` have a ``hold`` input that resets the PFD, gates the pump and ties ``vprop`` to ``vprop_ref``.
     - ``cp_filter`` bench prints ``hold_offset_mv`` with a 10% frequency error. Logic bench: ``band_edge`` cases at each N with the target just below bands 1 to 9, and the model's assertion that counts any ``up`` or ``dn`` pulse while the sequencer shows a count window.
   * - R3
     - A truncating search leaves the target a full band step (8.3%) above band 0, beyond a ±8% integral DAC.
     - serious
     - ``int_dac`` spans ±14% of the tail current (R19). The final next-code window belongs to ``band_search``.
     - ``int_dac`` bench prints the full-scale current. Logic bench: ``band_edge`` cases (band within two counts of the best, integral code never at a rail) and ``drift`` cases at N = 8 and 12 with the ring ramped by ±6.41% after lock. ``model`` bench at each corner: the fitted model's cold start at N = 8, 10 and 12 and at the worst N with band 1 1.7% fast of the target, and its drift run at N = 12 ramped to the ring's measured drift at -40 and 125 °C (no lock drop, no rail cycle).
   * - R4
     - The replica-bias loop is a pole in the proportional path, so a 2 MHz crossover peaked by 2.3 to 3.2 dB.
     - serious
     - Crossover aimed at 1.3 MHz, replica and ``vbn`` poles at 10 MHz or more at ss_hot.
     - ``ring`` bench steps the proportional input and prints ``prop_step_pole_mhz``. ``model`` bench: jitter transfer at N = 8, 10 and 12 with the bang-bang gain of 5 and 12 ps of sampler jitter, the replica and ``vbn`` poles fitted at each corner (``bandwidth`` met, ``peaking`` unmet and listed, doc/notes/model-peaking.md). ``loop`` bench: ``step_mismatch_pct`` (row ``model_agreement``).
   * - R5
     - A reference that stops after lock leaves ``lock`` high and the pump stuck, and nothing restarts.
     - serious
     - Sticky ``ref_dead`` in the feedback domain clears ``lock``, holds the pump and resets the reference logic.
     - Logic bench: ``reference_loss`` cases at each N, the reference stopped high and then low for 2 µs and returned at a random phase (``lock`` falls within 22 feedback cycles, a band search comes before the loop restarts, lock returns within 20 µs).
   * - R6
     - A reference dead from power-up is never reported because the bias waits for the sequencer.
     - serious
     - Bias and ring enabled from ``regs`` at reset release, band code 0, so the feedback clock runs.
     - Logic bench: ``dead_reference`` cases with the reference held low and then high from reset (``ref_dead`` read over APB with ``lock`` low). The Icarus reset test counts unknown outputs with both clocks dead and after the reference stops high. C bring-up on the model (``make bringup``): the ``dead_low`` and ``dead_high`` cases return the dead-reference code 2.85 µs after the start with ``lock`` low.
   * - R7
     - A mode change leaves the loop railed and re-running the search overshoots ``clk_out``.
     - serious
     - Mode writes go through the sequencer, which holds the PFD, loads the divider at its terminal count and walks the band. ``div456`` takes a new mode only at its terminal count.
     - ``div456`` bench starts each mode from another mode's state. Logic bench: ``mode_change`` cases, every change between N = 8, 10 and 12 at the nominal and both end parameter sets (``lock`` falls within 8 cycles, no ``clk_out`` period shorter than the faster mode's less 8% over the whole change, lock back within 20 µs, band within two counts of the best).
   * - R8
     - A 2.7 mW ring at 145 dB figure of merit and an 8-bit sigma-delta DAC give more than 12 ps.
     - serious
     - Ring budget 4.5 mW, ``int_dac`` of 10 bits with a pole near 3 MHz.
     - ``int_dac`` bench prints its full scale. The ``noise`` bench prints the ring and sigma-delta lines. ``model`` bench: ``rj_ps`` from the locked model with the noise bench's sources injected (row ``random_jitter``, unmet and listed).
   * - R9
     - Flicker of one small nfet in the shared bias chain gives 15 to 17 ps through the loop.
     - serious
     - Shared mirrors are long pfet_01v8, and the DAC nfets have W·L·Vov² of 40 um²V² or more.
     - ``band_dac`` bench prints W·L·Vov². The ``noise`` bench runs ``.noise`` of the bias chain (R24).
   * - R10
     - Ninety slow trim searches and a 4 us loop run overrun the CI time.
     - serious
     - Binary trim search, preset RC node, a loop run counted in reference cycles, and the deck's step control restored.
     - CI prints the wall and CPU time of every bench. The ``duty`` bench makes one search of each chop state at each frequency with the RC nodes preset near mid-rail, in one ngspice session a mismatch sample: 1.0 to 1.5 CPU minutes a run and 35.5 for its 30 runs in the CI run, and the whole CI run printed 193.9 CPU minutes. The loop bench took 23.7 CPU minutes at tt in ``signoff sim``, 14.7 of it the settling run, whose 40 ps step is kept because a cheaper step hunts more in lock (doc/notes/loop-settle-step-hunting.md).
   * - R11
     - The cold-start budget left out tracking and the trim search.
     - serious
     - Binary duty search during tracking, 15.7 us in all.
     - Logic bench: ``duty`` cases with the duty offset near both ends of the trim range, and the cold starts, whose lock time includes the duty search. ``model`` bench: ``coldstart_us`` at every corner, the worst of N = 8, 10 and 12 over four start phases with the duty error near the trim rail and the fitted bias start time, and of the case with the target at the top of band 0's spacing (row ``cold_start_lock``).
   * - R12
     - A top band at 700 MHz on the schematic leaves too little for extraction.
     - moderate
     - Top band aimed at 800 MHz at ss_hot on the schematic.
     - ``ring`` bench on the extracted core: ``fmax_mhz`` 754.2, 638.7 and 890.9 MHz at tt, ss_hot and ff_cold, 0.73 to 0.75 of the schematic (row ``ring_fmax``), load headroom at band 31 and code 1023 of 37.7, 27.2 and 67.7 mV (row ``load_headroom``). ``Iu`` and the loop fractions were kept, since every ring and loop row holds. At ss_hot N = 12 locks in band 31 (listed as ``ring-top-band-ss-hot``). Not yet run at the slow-cold crossing on the extracted core.
   * - R13
     - Binary codes stepped on a running clock pass through far codes during bit skew.
     - moderate
     - Thermometer trim DAC of 31 units, top 3 ``int_dac`` bits as 7 units, every bit through ``code_regs``.
     - The closed-loop deck drives every code through ``code_regs``. ``out_buffer_step`` deck at every corner: trim steps 15 to 16, 16 to 24 and 16 to 8 on a running 1.2 GHz clock, bits 0 to 100 ps apart, eight step phases, every cycle's duty (project row ``trim_step_excursion``, at most 0.97% outside the settled duties). Its first run found 9.14% on the 8-unit step, because an off unit's node fell to ground; the units now steer into a held node and each bit drives a matching charge on ``diode_n``, which left 0.28 to 0.54% in the CI run (doc/notes/duty-trim-step.md).
   * - R14
     - A slow sampler resolution can change ``early`` at its own capture edge.
     - moderate
     - ``early`` is retimed by a kit flip-flop on the falling reference edge.
     - ``bb_sampler`` bench prints the resolution time. The sampler model delays ``early`` by its resolution time, and the model's assertion checks that the accumulator moves by exactly the scheduled Ki in every tracking cycle of the logic bench.
   * - R15
     - The sampler decision point follows gate delay and reaches 45 ps of static phase at ss_hot.
     - moderate
     - Matched buffers on ``ref`` and ``fb``, decision point budgeted at 20 ps.
     - ``bb_sampler`` bench prints ``decision_ps``. ``static_phase_error`` is measured by the loop bench.
   * - R16
     - A reference that starts late or returns after a loss restarts at acquisition from band 0, which the integral range cannot reach.
     - serious
     - After the reference returns the sequencer restarts at band search. ``hold`` and the reference-domain reset follow a live-reference flag; the monitor's divide-by-4 stays outside that reset.
     - Logic bench: ``late_reference`` (the reference starting 1 ms after reset, ``hold`` high and ``lock`` low throughout) and ``reference_loss`` at each N, which fails when any state other than bias settle or search comes before the new band search.
   * - R17
     - Hold released just after a feedback edge leaves 19 ns of error, and the bang-bang path pulls the wrong way until the loop slips.
     - serious
     - The divider restarts on a reference edge at hold release. ``fb`` is high for 40 to 60% of its period.
     - ``div456`` bench prints the ``fb`` duty (49 to 51%). Logic bench: ``cold_start`` at N = 8, 10 and 12 with the reference's start phase swept over four quarters, at the nominal and both end parameter sets. ``model`` bench: the same sweep with the model fitted at each corner, the divider's delay included.
   * - R18
     - A loop bench that presets the lock code lets the proportional path settle the phase, so an inverted ``early`` passes.
     - serious
     - The integral path is held while the phase settles, acquires with a high Ki, then tracks. The loop bench checks that ``early`` takes both values over the last 20 cycles.
     - ``loop`` bench: project row ``settle_decisions`` holds the values of ``early`` over the settling run's last 20 cycles to two (listed at tt, where a locked loop's tracking limit cycle read late for 22 cycles, doc/notes/loop-two-runs.md), and the transistor check run, which starts with the feedback late, holds the sampler's first decision to late (project row ``check_early_sign``).
   * - R19
     - At fixed codes the first ring moved 7.2% from -40 to 125 °C against a ±9.4% integral range, so a part locked cold can rail the integral code as it warms.
     - serious
     - More PTAT in the ``bias_gen`` mix, and an integral range of ±14% of the tail current.
     - ``ring`` bench prints ``drift_pct`` and ``drift_margin_pct`` at every corner (project row ``drift_margin``). ``model`` bench: drift run after lock at N = 12 ramped to the drift that its own ring runs measure at the lock codes at -40 and 125 °C.
   * - R20
     - Averaged chopped decisions do not cancel a 25 mV comparator offset, so trimmed duty can be 1.4% off.
     - serious
     - ``duty_trim`` finds the code in each chop state and uses the mean, during tracking too.
     - Logic bench: ``duty`` cases with a comparator offset of ±25 mV as a stimulus, held to the after-trim budget of 0.53% (the planted fault that drops the mean fails them). ``duty`` bench on the extracted core: the search of each chop state against the detector's own decisions with ±25 mV of input-referred offset. Where neither chop code rails, the trimmed duty stays within 0.72% of the same sample's at 1.2 GHz, where no offset is applied (listed as ``case-chop-offset``, since most samples rail one code).
   * - R21
     - Bang-bang hunting was in no budget. One LSB a cycle held a ±125 ps limit cycle, a quarter LSB still wandered 31 ps rms.
     - serious
     - ``integral_path`` starts at the acquisition Ki (1 LSB a cycle) and halves it at each change of sign of ``early`` down to a tracking Ki of 1/32 LSB.
     - ``loop`` bench prints ``hunting_peak_ps`` and ``hunting_rms_ps`` over the last 40 of its settling run's 150 cycles (project row ``hunting``: 2.61, 2.96 and 1.60 ps rms at tt, ss_hot and ff_cold in the CI run with ``almquad_ctrl`` in the loop, doc/notes/loop-hunting.md). ``make loop-long`` runs 150 cycles of the whole transistor loop at tt. Logic bench: the model's assertion holds the accumulator to the scheduled Ki in every tracking cycle, and the tracking boost acts only on runs of 32 cycles, beyond the longest run of 23 that monitored runs of the logic bench saw in lock (doc/notes/logic-loss-of-lock.md). ``model`` bench: ``rj_ps`` from a locked run of the model with the noise sources injected, so the hunting and the sigma-delta are inside it, beside ``rj_frozen_ps`` with the integral code held and ``rj_linear_ps``, the linear sum.
   * - R22
     - ``int_dac`` switched its units off and on. The major carry moved the feedback edge 400 ps, and dithering pumped charge against a 12 nA LSB.
     - serious
     - pfet units steer between ``iout`` and a dump node held at the output's voltage by a replica of the tail diode. Switch widths follow their current, and a cross-coupled NOR pair drives each switch pair so that both conduct for a moment at every step. The unit gates sit behind a filter near 7 kHz that ``hold`` bypasses. The 3 MHz output pole of the plan was not kept, because the switched current now reaches ``vbn`` without a collapsing node, and the sigma-delta line is estimated without it.
     - ``int_dac_step`` bench, one run a code pair from its own operating point, prints the worst boundary kick (``kick_ps``, project row ``int_dac_kick``) and the dither error. The loop bench runs at the codes where the search puts it.
   * - R23
     - Static code registers were 1300 of the loop deck's 2200 MOSFETs, and the shared ``vtoi`` diode was far below R9.
     - moderate
     - Only the integral code is registered (``hold`` no longer is, R30). The static codes pass through kit buffers. ``vtoi`` was rebuilt (R24).
     - CI prints the CPU time of every bench. The loop bench is a settling run with the behavioural oscillator and divider fitted at the corner and ten reference cycles on transistors (doc/notes/loop-two-runs.md), which took 45.9, 45.4 and 53.7 CPU minutes at tt, ss_hot and ff_cold in CI, still over 30 (listed as ``loop-cpu-time``).
   * - R24
     - The shared bias chain's flicker was 1.7e-6/√Hz of tail current at 10 kHz, 27 to 54 ps through the loop.
     - serious
     - Each ring stage has a band tail on a filtered gate ``vbb`` (pole near 8 kHz, bypassed by ``hold``) and a fast tail on ``vbn`` that takes the integral and proportional currents 1:1. The int_dac unit gates are filtered the same way. Shared devices after the filters are long.
     - ``noise`` bench runs ``.noise`` from ``bias_gen`` to two stage tails and prints the shared line ``bias_chain_ps`` (project row ``bias_chain_jitter``).
   * - R25
     - At ss, 1.71 V and the top band the replica load left triode and the OTA ran out of headroom.
     - serious
     - The OTA and its followers run from a fixed 20 uA from ``bias_gen``, the OTA mirror is low-threshold, and the loads stay at W = 8 um.
     - ``ring`` bench prints ``load_headroom_mv`` (worst of -40 and 125 °C at the corner's supply, project row ``load_headroom``) and ``top_step_pole_mhz`` at band 31, code 1023: 37.7, 27.2 and 67.7 mV and 15.55, 11.01 and 20.04 MHz at tt, ss_hot and ff_cold on the extracted core (CI run). The pole at band 16 is 9.81 MHz at ss_hot, under 10 MHz (listed as ``replica-pole-ss-hot``). Not yet run at the crossings on the extracted core (``crossing-ring-headroom``).
   * - R26
     - The duty chain was characterised at tt only and too coarsely, and the duty search takes 3 µs, not 1.6 µs.
     - moderate
     - Trim range and detector threshold at every corner, cold-start budget with 3 µs of duty search.
     - Logic bench: ``duty`` cases at both ends of the trim range and the cold starts with the duty search in them. ``model`` bench: cold starts with the duty error near the trim rail at every corner. ``out_buffer`` deck at every corner: trim range about 50% (row ``buffer_trim_room``; the planted fault ``out_buffer_steer_on_bit`` fails it). ``duty`` bench at every corner on the extracted core, 10 samples at 0.8, 1.0 and 1.2 GHz (figures in R42). At both crossings the chopped search takes out the detector's threshold offset (0.63% at the slow-cold one) and trims the nominal sample.
   * - R27
     - Only N = 12 was closed on transistors, and the sampler was characterised with equal loads on ref and fb.
     - moderate
     - The loop is closed once at N = 8 and N = 10 at tt outside CI. The sampler is characterised with its real loads.
     - ``make loop-n`` (loop bench at tt, N = 8 and N = 10, outside CI; doc/notes/loop-other-n.md): both lock. ``bb_sampler`` bench with the analog top's loads on its pins, which prints ``decision_pin_ps`` (doc/notes/latch-decision-skew.md).
   * - R28
     - The noise budget held ``vbp`` ideal and left ``replica_bias`` out, yet ``vbp`` sets all eight loads at once. The quarter-scale replica's ``vbp`` noise through the ring's d ln f / d vbp came to about 30 ps, against a 12 ps row whose budget read 10.8 ps.
     - serious
     - The noise bench carries a replica line: ``.noise`` of ``vbp`` with the replica's loop closed at the lock point, times d ln f / d vbp of the ring at the lock codes, device by device. The replica was resized against it in three recorded attempts (five cells' current, long followers, wide OTA pair, 1.8 pF compensation) and reads about 8 to 9 ps. The line is thermal noise of the replica's own tail and load near the crossover, which falls only as the square root of its current, so its 2 ps line would take about 16 to 22 mA (doc/notes/replica-noise.md).
     - ``noise`` bench prints ``replica_ps`` (project row ``replica_jitter``, 2 ps) and ``ring_ps`` (project row ``ring_jitter``, 5 ps) at every corner, and ``rj_ps`` includes the replica. ``model`` bench: the replica's ``vbp`` noise is one of the sources injected into the locked model for ``rj_ps``. Both lines are unmet and listed. The ``ring`` bench prints the replica pole at band 31 and code 1023 and the load headroom.
   * - R29
     - The dividers had no load or restart input, so whatever the sequencer did, the first ``fb`` edge after ``hold`` fell landed anywhere in the reference period. The loop bench hid it by placing its reference after the divider.
     - serious
     - ``div2`` and ``div456`` have a ``load`` input and the analog top a ``load`` pin. ``div2`` is held low through a copy of ``load`` retimed on the ring clock, and ``div456`` is held in the state that follows its terminal count with ``fb`` high, so after release both run one whole count and the first ``fb`` edge comes N ring cycles after the ring edge that takes the release. That puts it near the next reference edge, which the terminal count itself would not (doc/notes/div-load-release.md).
     - ``div`` bench releases ``load`` from a reference-clocked kit flip-flop at eight phases across a ring period at every corner and prints ``release_spread_ps`` (project row ``release_spread``, one ring period at most). Logic bench: ``cold_start`` with the start phase swept at each N.
   * - R30
     - ``hold`` passed through a register on the reference clock. With the reference lost after lock it never rose, ``fb`` set DN with nothing to reset it and ``vprop`` fell about 0.4 V. With the reference dead from power-up the gate filters stayed in and the tails took 100 µs to start.
     - serious
     - ``hold`` reaches ``int_dac``, ``vtoi``, ``pfd`` and ``cp_filter`` through one kit buffer and no register. In the co-simulated logic it comes from a flip-flop set asynchronously at reset and cleared on a reference edge. The ``cp_filter`` hold switch was widened so that it clears the offset left by a dead reference within a few nanoseconds (doc/notes/hold-switch-speed.md).
     - ``hold`` bench at every corner: ``ref_stop_mv`` (project row ``hold_ref_stop``, 5 mV) and ``powerup_us`` (project row ``hold_powerup``, 5 µs). The ``pfd`` bench clears a set DN with ``hold`` and no clock. The sequencer's hold flip-flop is checked by the model's assertion (``hold`` high within one feedback cycle of the live flag falling) in the logic bench's ``reference_loss`` and ``dead_reference`` cases, and the Icarus reset test finds ``hold`` known with both clocks dead.
   * - R31
     - The locked loop's ``early`` read late for 22 cycles in a row at the tracking step in the CI settling run at tt, so a loss-of-lock rule on a shorter one-sided run reports loss of lock in lock, and ``integral_path`` never returns Ki to acquisition after a real loss.
     - moderate
     - Loss of lock on a one-sided run well beyond the limit cycle's longest, and loss of lock returns Ki to acquisition.
     - Logic bench: ``early_runs`` forces ``early`` in lock with one-sided runs of up to 30 cycles, paired as the limit cycle's are and unpaired, and ``lock`` must stay high; ``frequency_step`` at 4% must drop lock, put Ki back at its acquisition value within four cycles and relock, and at 15% must drop lock on the slip and relock.
   * - R32
     - The loop bench took its start codes from a table copied from an earlier CI run, one LSB stale at tt and ss_hot and absent for any other corner, crossing or N, and its behavioural ring was a line through two points that the settling run could end outside.
     - moderate
     - ``benches/start_codes.py`` finds the band and integral code at the bench's own corner and N from six short runs of the bias chain and quadrature core. The behavioural oscillator's fit is made around the start code and again around the target's code when that falls outside it. The check run starts from the lock code of the model fitted at the corner, whose ring is interpolated between the two bracketing runs of the start-code search.
     - The loop bench run once outside CI at the slow-cold crossing and at N = 8 at ss_hot (doc/notes/loop-start-codes.md): both locked (12.8 and 9.4 ps of largest error) and neither needed a second fit. The noise bench and the model's block fits find their lock codes the same way. The check run now starts from the lock code and static phase of the model fitted at the corner, so the fitted model's offset against the whole transistor top shows in the check rows.
   * - R33
     - ``band_search`` flagged a rail only when band 0 counted 72 or more or band 31 56 or fewer (the ring 12.5% off), but the integral path reaches only about ±9% inside the lock window. A ring 9 to 12.5% off at an end band neither locked nor raised ``cal_error``, and ``STATUS`` cycled search, acquisition and tracking.
     - serious
     - ``cal_error`` is raised on behaviour: the integral code rails, or settles outside codes 64 to 959 while tracking, in band 0 below the window or in band 31 above it, or a walk after a rail or slip ends on the end band it began at with the ring beyond it. The count thresholds (73 and 57) come from the lock window's reach at K_f 0.97 (doc/notes/logic-calibration-end-bands.md).
     - Logic bench, ``cal_error`` group: band 0 fast and band 31 slow by 10.5, 11 and 12% reach ``cal_error`` in 10.5 to 14.7 µs with ``lock`` low, and ``cal_reach`` at 9% with K_f 0.97 locks at both ends (row ``logic_cal_error``).
   * - R34
     - ``model_agreement`` could not see the integral path. The check run and the model's step case both tracked at 1/32 LSB from the first cycle, so the code moved by about 0.3 LSB, and doubling the model's integral DAC gain moved the last edge by 0.13 ps. The model also left out the code register's half period.
     - serious
     - The check run and the model's step case start six LSB below the fitted model's lock code and acquire at one LSB a cycle, so the code ramps through the lock code within the ten cycles. Phase errors and integral codes are compared edge by edge (``step_mismatch_pct``, ``step_code_mismatch_lsb``). The model's integral DAC takes its code on the falling reference edge. The model's ring frequency is moved onto the settling run's lock code before its cold start, so both runs start six LSB below their own lock code; unmoved, the model's lock code sat 1.7 to 4.7 LSB above the closed transistor loop's, and each LSB moved the phase about 4 ps a cycle (doc/notes/model-step-lock-code.md).
     - ``loop`` bench at every corner: ``step_mismatch_pct`` (row ``model_agreement``) and ``step_code_mismatch_lsb``. Outside CI, the model's integral DAC gain doubled by a planted patch gave 327.6% against 17.3% unpatched at tt (doc/notes/model-step-integral.md).
   * - R35
     - The block fits swept ranges sized on the three corners, so at the slow-cold crossing the sampler's decision point lay past the sweep and neither the model nor the loop bench gave a figure.
     - serious
     - Every block fit and the start-code search widen their sweeps until they bracket what they measure and stop only past a stated physical bound. The loop bench refits its oscillator until a fit brackets the target code. The crossings have a configuration of their own (``crossings/almquad.toml``), so signoff writes each crossing's header (doc/notes/fit-sweep-bracket.md).
     - ``make crossings`` runs every bench, the model and loop benches included, at both crossings; figures and listed misses in doc/notes/crossings.md. ``tests/test_model_fit.py`` and ``tests/test_start_codes.py`` cover a sweep that brackets at once, one that widens and one that never brackets.
   * - R36
     - Peaking was 3.44 and 4.34 dB at tt and ss_hot against 3 dB, because the crossover spread 1.14 over N and 1.54 from its lowest case (ss_hot, N = 12) to its highest (ff_cold, N = 8) (``Vprop_fs`` grows with the band current at the lock point, and K_f is highest at ff_cold), so the integral corner sat near half the crossover at N = 12.
     - serious
     - ``icp_ref`` is four copies of the constant-gm current less 2.5 copies of the CTAT current, so the pump follows the corner as ``Vprop_fs/K_f`` does, and ``cp_filter`` switches mirror units per mode (×1.08 at N = 10, ×1.13 at N = 12) from the buffered mode bits. The crossover sits near 1.97 MHz ±6.2% over N and corners (β 0.23 to 0.26), the ripple capacitor was cut to keep its pole over 8 MHz at ss_hot, and the tracking Ki is 1/64 LSB, the accumulator's smallest step, which puts the integral corner at 0.15 to 0.17 of the crossover at 5 ps (doc/notes/model-peaking.md, doc/notes/gain-ripple-pole.md).
     - ``model_gain`` bench at every corner: ``crossover_n8_mhz`` to ``crossover_n12_mhz`` and ``crossover_spread_pct`` (project row ``crossover_spread``); ``model`` bench: rows ``bandwidth``, ``peaking`` and ``random_jitter``. Project row ``pump_gain`` on the ``cp_pump`` deck holds the pump's gain from ``icp_ref`` at N = 12 within 10% of its drawn ratio; the planted fault ``cp_filter_pump_double`` fails it (4.99 against 2.5 to 3.06), and on the model bench took ``bandwidth`` to 6.42 MHz at tt.
   * - R37
     - The model's divider gave the first ``fb`` edge N ring cycles after the release where the transistors give N − 1, the loop bench's behavioural oscillator followed the tail current with no replica pole, and the model's ``int_dac`` followed the logic at once.
     - moderate
     - The model holds ``div2`` low under ``load`` as the transistors do, and ``fit_divider`` stops unless the transistor divider restarts N − 1 ring cycles after the releasing edge. The behavioural oscillator senses the tail current through the fitted replica pole (39 to 74 MHz; the 10 to 14 MHz seen in the step response also holds the step's input RC and ``vtoi``'s pole, doc/notes/loop-replica-pole.md). The model registers the code on the falling reference edge (doc/notes/model-divider-restart.md).
     - Block fits at every corner (the divider restart check), the step comparison of R34, and ``hunting`` from the settling run with the pole in (row ``hunting``).
   * - R38
     - ``load`` was raised on reference edges in ALIGN and in RELOAD, so a reference stopping in either left ``load`` high, the dividers and feedback clock stopped, and ``ref_monitor`` could not see the dead reference.
     - moderate
     - The live flag falls only on feedback edges, so it cannot clear ``load`` by itself. ``ref_monitor`` watches ``load`` from ``pclk`` and, after 16 ``pclk`` edges with it high, resets the reference domain as the live flag does, which clears ``load`` and restarts the feedback clock. The watch needs ``pclk`` running and below about 700 MHz (doc/notes/logic-load-stop.md).
     - Logic bench, ``reference`` group: ``load_stop`` cases stop the reference in ALIGN at N = 12 and 8 and in RELOAD from 12 to 8 and 8 to 12; ``ref_dead`` comes 0.67 to 0.97 µs after the stop and the loop relocks when the reference returns (row ``logic_reference``).
   * - R39
     - The lock window (integral codes 64 to 959) was narrower than the range that the rows measured. Drift that carried the code to 960 to 1022 (or 1 to 63) in a middle band dropped ``lock`` for good: ``at_rail`` fires only at codes 0 and 1023, so the band never walked, and the clock stayed on frequency with ``lock`` low. In band 0 or 31 the same case went to ERROR, which only a write of another mode left. ``drift_margin_pct`` and ``fmax_mhz`` were measured against codes 0 and 1023.
     - serious
     - A code outside the window drops ``lock`` at the tracking step (no loss of lock, so Ki is not raised), and when lock has not returned 256 tracking cycles after the code left the window, the band walks as after a rail; the count covers the 130 cycles that acquisition's code overshoot lasted in the logic bench's starts plus ``lock_cycles`` (doc/notes/logic-lock-window.md). Band 0 below the window and band 31 above it raise ``cal_error`` at once, as before. ERROR is left by a retry, any write of CTRL with ``en`` set (the same mode, or ``en`` again), which searches the band again without a reset. The ring bench measures the drift margin against the window from its lock codes and prints the top band's frequency at code 959 beside code 1023.
     - Logic bench, ``drift`` group (row ``logic_drift``): a ramp in band 10 at N = 10 toward codes 980 and 44 walks the band 267 cycles after the code left the window and relocks in 13.14 and 13.66 µs; a ramp past the window in band 31 at N = 12 and band 0 at N = 8 reaches ``cal_error`` and locks 12.83 and 13.63 µs after a retry with the ring brought back; the ±6.41% ramps inside the window keep ``lock``. ``cal_error`` group: the two out-of-range cases retry by a mode write and by an ``en`` write and lock. C bring-up (``make bringup``): every calibration case returns its code after one retry, and ``retry_recovers`` locks after its retry. ``ring`` bench at every corner (CI run on 132638b, extracted core): ``drift_margin_pct`` against the window 1.596, 0.214 and 4.548% at tt, ss_hot and ff_cold (row ``drift_margin``, unmet at ss_hot), and ``fmax_window_mhz`` 746.22, 631.58 and 881.21 MHz (row ``ring_fmax_window``). The ring's range was then set again: ``iband_ref`` takes a share of the constant-gm core current beside the mix, so the ring runs flatter over temperature at fixed codes and 600 MHz locks below band 31 everywhere. ``ring`` bench (``signoff sim`` runs of this design, extracted core, and the CI run on 0e4459c): lock bands 20, 27, 15, 13 and 30 at tt, ss_hot, ff_cold, the slow-cold and the fast-hot crossing, ``drift_margin_pct`` 3.437, 2.054, 2.102, 1.753 and 4.689%, ``load_headroom_mv`` 71.7, 57.3, 107.5, 167.7 and 31.1 (doc/notes/ring-range-window.md).
   * - R40
     - The proportional gain was flat only on the sign-off diagonal. ``icp_ref`` is four copies of the constant-gm current less 2.5 of a CTAT current, so it follows temperature, not process: its ratio to ``iband_ref`` reads 0.74 to 1.12 over the corners and crossings, and the crossings gave model bandwidths of 1.79 and 3.86 MHz and 16.21 ps of random jitter at the slow-cold one.
     - serious
     - The pump current becomes a copy of the band current that the ring's tails carry, and ``vtoi`` is degenerated by a resistor of the filter resistor's type, so the gain is a current ratio times a resistor ratio and only K_f spreads. The crossover is held within ±15% of its design value at every corner, at both crossings and at both temperature ends at tt.
     - ``vtoi`` copies 0.22 ``Iband`` to the pump's reference and its proportional input is two super source followers joined by a res_high_po resistor of the filter resistor's width; ``cp_filter`` mirrors the copy by 22.25 to 8 in every mode, and ``bias_gen``'s CTAT pump reference is gone (doc/notes/gain-by-ratios.md). ``model`` bench (``signoff sim`` runs of this design, model fitted to the extracted core, and the CI run on 0e4459c): crossover 1.94 to 1.95, 1.96 to 2.14 and 2.07 to 2.19 MHz at tt, ss_hot and ff_cold against the 2.0 MHz design value, ``crossover_deviation_pct`` 3.11, 6.89 and 9.38% (row ``crossover``, at most 15), 12.53% at the fast-hot crossing and 21.66% at the slow-cold one, where K_f is lowest (listed, ``crossing-crossover``); at tt at -40 and 125 °C the gain's own runs gave 7.4 and 6.7%. Bandwidth 2.59 to 3.92 MHz and random jitter 8.90 to 9.60 ps over the corners and both crossings.
   * - R41
     - No planted fault in CI moved a row of the model: the pump fault fails ``pump_gain``, a DC deck. The planted model patch fails ``model_agreement`` through the static move onto the lock code, and at ff_cold the check run and the model's step start in different bands (26.50%).
     - serious
     - The pump fault fails a model row (bandwidth or the crossover) with room for its rerun in CI's time; both runs of the comparison start in the same band from the same code; a planted patch that leaves the lock code alone fails ``model_agreement``.
     - The pump fault now fails the ``crossover`` row, a row of the model's block fits, which the ``model_gain`` bench prints from the fits' lock point, tail and full-scale tail runs alone, so CI reruns those at every corner for it (93.66 to 117.8% off, ``signoff run --only faults`` on d56b29b). The loop bench locks the model with the settling run's band preset (model bench case ``preset``), moves its ring until its lock code is within 0.5 LSB of the settling run's, and starts the check run and the model's step from the same band and code (doc/notes/model-step-same-band.md): ``step_mismatch_pct`` 14.89, 17.09 and 17.79% at tt, ss_hot and ff_cold (row ``model_agreement``, met), 13.73% at the fast-hot crossing and 29.37% at the slow-cold one (listed, ``crossing-model-agreement``), from the sign-off run of 663ec1f and the crossings' ``signoff sim`` on 7380705. The model bench's step case also runs at N = 8 and 10, since a preset start with no bias settle now releases the divider in the written mode. The planted patch that takes out the code register's half period leaves the lock code alone and is not caught (16.13% against 16.48% at tt, doc/notes/model-planted-code-register.md, listed as ``model-planted-timing``); the patch that doubles the integral DAC gain is caught at 31.82% through the start's distance from lock, not through a static move.
   * - R42
     - The duty after trim missed in 3 of 30 samples (51.62 to 51.95%): the buffer's converter integrates the difference of two mirrored currents, so fourteen minimum-length devices give the untrimmed duty a sigma near 3% against a trim range of 3.5 to 6% from 50%.
     - serious
     - The converter's crossing rests on the matching of a few large devices (self-biased inverters with resistive feedback, AC-coupled to each doubler output, trim current at their inputs), with the trim range covering four sigma of the untrimmed spread plus 3° of quadrature error and the comparator's 25 mV in either chop state.
     - ``out_buffer`` couples each doubler output through 170 fF into a self-biased inverter with a 31 kOhm feedback resistor, and the 31 trim units draw a steady total from the two inputs. The inverters are lvt (nfet W 3 L 0.15, pfet W 7.5 L 0.35), because regular-Vt devices gave no edge at the slow-cold crossing, and six fixed units centre the range (note "Output buffer converter on self-biased inverters"). ``out_buffer`` deck (schematic, sign-off run of 663ec1f, crossings by ``signoff sim`` on 7380705): room about 50% of 8.50, 10.65 and 6.60% at tt, ss_hot and ff_cold (row ``buffer_trim_room``) against four sigma plus 3.1% of 5.72, 7.88 and 5.54%, 6.25 and 17.22% at the slow-cold and fast-hot crossings, edges at every code. ``duty`` bench (extracted core, 10 samples a corner, same runs): untrimmed sigma 0.66, 1.20 and 0.61% (stretch row ``duty_untrimmed_sigma``), every sample trimmed into 49.35 to 51.32% (row ``duty_trimmed``). At both crossings the nominal sample trims to 48.75 to 50.92%.
   * - R43
     - The layout fault added 2.4 mm of metal 2 (about 125 fF) to each I wire, which shows that the extraction is simulated, not that symmetry is kept. A slip a designer makes adds 5 to 10 fF and moves the quadrature error by about 0.15 to 0.3°, which nothing caught against the 3° row.
     - moderate
     - Project row ``core_iq_symmetry`` on the drawn core: the extracted capacitance difference between each I node and its Q twin, every capacitor counted at full value on both its nodes, at most 2.4 fF (0.1° at the measured 0.040°/fF, 0.056% of duty). The layout fault ``layout_qn_stub`` lets the qn channel track run on 100 µm past its last drop (+8.4 fF). A row on the nominal sample's quadrature error would not have seen it, since the stub moves the nominal lag toward 90°.
     - ``signoff run signoff/quad_core.toml`` on 7689d76 (extracted core): 0.368 fF on the clean layout, and the fault is caught at 7.878 fF (doc/notes/layout-iq-symmetry.md).
   * - R44
     - The model's fit of the proportional path still stopped on a fixed bound (saturation within ±0.4 V of ``vprop_ref``), and the README's extracted-wiring figure came from an earlier layout.
     - moderate
     - Every fit's bounds come from what it measures. Every figure names the run of this design that made it.
     - The extracted wiring in the datasheet is from ``make layout`` of 64ca38e (2732.7 fF in 669 capacitors, 71.2 to 76.0 fF on each ring node). The proportional path's fit widens its sweep until the tail stops moving, up to the nearer rail from ``vprop_ref``, and prints where it saturated (``fit_prop_saturation_v_nN``, 0.4 V at every corner in the runs of this design, doc/notes/fit-prop-saturation.md); the model and loop benches ran at both crossings once the divider tap ran there (doc/notes/tap-slow-cold-follower.md).
   * - R45
     - The replica loop oscillated in its low bands at slow process and -40 °C (-8.5° of margin).
     - serious
     - Miller capacitor across the replica load, not on ``vbp``.
     - Row ``replica_phase_margin``: 54.57° worst, CI run of 64ca38e (doc/notes/replica-loop-margin.md).
   * - R46
     - Tracking bursts put each chop code on ``clk_out``, up to 52.17% at tt.
     - serious
     - Bursts keep the mean, and both codes step when the chop states agree.
     - Row ``duty_tracking``, logic bench duty cases (doc/notes/duty-track-chop-codes.md).
   * - R47
     - Figures claimed more than their runs: trim from ideal drive, jitter at N = 12 only, power at 50 MHz ``pclk``, static phase from a behavioural edge.
     - moderate
     - Each figure names what its run leaves out.
     - Forced-code run (doc/notes/out-buffer-end-codes.md).
   * - R48
     - Tracking limit-cycled a whole step off centre, or held anywhere in a 30 mV dead band.
     - moderate
     - Buffer step 0.64 as large, detector offset a quarter.
     - Rows ``duty_tracking``, ``duty_warming``, ``detector_band`` (doc/notes/duty-track-step-dead-band.md).
