Design review
=============

The plan was reviewed before circuit work and again after each stage, by reading, arithmetic and
single simulations. Each finding is one row: the failing case, its severity, the fix as built and
the test or run that covers it. Tests are in ``tests/`` (pytest) or are cases of the logic bench
(``tb/cases.py``). A row named in the last column is a row of the specification or of the project's
own, judged by the whole signoff run and recorded in ``runs/table.md``. Where the cover is not built
yet, the row names its item in ``signoff/pending``. The numbering is the review's own.

Before design
-------------

Rows 1 to 8 were found by reading and arithmetic before any circuit existed, and rows 9 to 12 were
filed with the first loop.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 31 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - Icp 200 uA, R1 17 kohm, C1 17 pF, Kvco 150 MHz/V: 3.83 MHz bandwidth, out of 2.5 to 4 MHz
       with Kvco 4 % high.
     - high
     - Icp 450 uA at code 4 of a 3-bit ICP (270 to 585 uA), R1 4.67 kohm, C1 75 pF (row 9); ICP
       calibrated from a chord of hold levels (row 15).
     - Rows bandwidth and peaking (gain bench), every corner and reaching band;
       ``test_loop_gain_against_window``.
   * - 2
     - The band search ends below 4.0 GHz, and VTUNE at lock leaves 0.30 to 0.80 V at ss_hot.
     - high
     - Nearest-band search; the final code compared with its neighbour over 1024 cycles.
     - Row band_overlap; logic case ``target_sweep``.
   * - 3
     - TSPC ripple in the feedback path pushes about 230 ps/V against 40 on the reference side.
     - high
     - Feedback edge retimed by a CML flip-flop (``retime``, tailed clock pairs) on the 1 GHz clock;
       both paths end in ``cml2cmos``.
     - ``path_diff_ps_per_v`` and ``buf_ps_per_v`` of the pushing step at every corner. Pending:
       ``path_diff_crossings``, ``elvox:spec:supply_jitter``.
   * - 4
     - The ring admits three rotations and an upper mode, and CI starts every run in one.
     - high
     - Coil Q falls near 8 GHz; BAND starts at code 15; ``rot_det`` and the logic's ring check
       (rows 11, 34, 43); mode and order judged from the transistor run's waveforms.
     - Rows lock_mode and phase_order; logic case ``wrong_rotation_at_start``. Pending:
       ``elvox:spec:startup``, ``startup_noise_starts``, ``fault_circuit_loop``.
   * - 5
     - Loss of lock fires during every band search.
     - medium
     - Armed only when locked; a re-search on the event, not the sticky flag.
     - Logic cases ``drift_after_lock``, ``loss_without_research``.
   * - 6
     - The phase-spacing budget is about 1 degree short.
     - medium
     - Equal loads on every phase (``div_drv`` with ``div_load``, ``rot_load``, ``rot_dload``);
       buffer pairs of 9 um2; coil error ``dl``.
     - Notes bench admittance. Pending: ``elvox:spec:phase_spacing``,
       ``elvox:spec:phase_spacing_corners``.
   * - 7
     - The monitor bench and the oscillator sweeps overrun CI.
     - high
     - The ring step reads all bands in one transient each and the inner points only where a band
       reaches 4.0 GHz; the loop bench measures only what its runs need.
     - ``runs/cpu_whole_run.md`` and ``runs/wall_time.md``. Pending: ``run_time``,
       ``elvox:spec:monitor``.
   * - 8
     - C3 loads the second pole: 50 degrees and 2.2 dB.
     - high
     - Superseded by row 9.
     - Rows bandwidth and peaking from the filter and VTUNE load measured at the corner.
   * - 9
     - The varactors put over 1 pF on VTUNE against 0.35 pF allowed for C3, and peaking passes 2 dB.
     - high
     - Filter impedance cut by three (R1 4.67 kohm, C1 75 pF, C2 1.75 pF, R3 2.0 kohm, C3 0.1 pF);
       the cores' load and its channel lag in the model and the settling run.
     - Rows bandwidth, peaking, model_agreement; ``tests/test_channel.py``,
       ``test_channel_lag_widens_and_peaks``.
   * - 10
     - A locked frequency error under 1/64 is never flagged.
     - high
     - A running feedback-minus-reference count, never cleared, flags a move of two.
     - Logic case ``drift_after_lock``.
   * - 11
     - PH2 alone accepts the -135 degree rotation.
     - high
     - ``rot_det`` samples PH1 and PH2; ROT high only when both are low.
     - Notes bench rot_det (four rotations); logic case ``wrong_rotation_at_start``. Pending:
       ``startup_noise_starts``.
   * - 12
     - The monitor's scale assumes a straight XOR and reads about 1.9 times too large.
     - high
     - The logic reads the zero and 90-degree codes. The monitor's cells are not built.
     - Logic case ``monitor_search``. Pending: ``monitor_scale``, ``elvox:spec:monitor``.

After the first loop
--------------------

Rows 13 to 24 are faults of the first closed loop, rows 25 to 29 those of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 31 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 13
     - The enable switch starves the tail's diode; no start at ss, 1.14 V, -40 C.
     - high
     - Enable out of the reference path; tails 44 times the diode, 3.52 mA a core.
     - ``core_ma`` of the ring step at every corner (run J: -9.9 and +10.1 % against tt); the
       crossings in ``runs/crossings.md``.
   * - 14
     - The adaptive tail runs away at ff_cold: 5.7 mA, 1.90 V gate-drain.
     - medium
     - C_F 10 fF, shared source (separate sources started at 135 degrees); taps on VREG with 15 pF;
       bank off nodes at 0.55 of VDD.
     - Row core_stress (the project's own, 1.6 V) at every corner.
   * - 15
     - Fixed ICP leaves the window at ss_hot (4.11 MHz) and ff_cold (2.30 MHz); a chord above VMID
       misreads the lock point.
     - high
     - Calibration from hold levels on the lock point's side (VMIDL, VMID, VMIDH), GAIN_FAIL beyond
       the codes' reach.
     - Rows bandwidth and peaking after calibration, uncalibrated figures beside them; row
       cold_start. Pending: ``kvco_flatness``.
   * - 16
     - VVAR follows VDD by 0.69 V/V, the string by 0.21 to 0.26.
     - high
     - VVAR a PMOS follower with pull-ups on their own reference, VG2 a PMOS diode, 200 and 50 pF
       of MOS capacitance; a floating varactor pair, no string.
     - ``transfer_vvar_pct``, ``transfer_vg2_pct`` of the pushing step; notes bench bias_ac.
       Pending: ``bias_supply_rejection``, ``elvox:spec:supply_jitter``.
   * - 17
     - The first divider does not divide at band 15 at ss_hot without the bench's kick.
     - high
     - Cross pairs 1.75 times the data pairs, 1.5 kohm loads: both stages divide from rest.
     - ``div_min_swing_mv``, ``div_margin`` of the divider step; ``runs/ring_divider_start.md``.
       Pending: ``ring_start_rest``.
   * - 18
     - Lock on transistors is judged at the detector, whose sign the bench fixes.
     - high
     - Phase error of FB_CK against REF_CK halved by the tenth cycle, with VTUNE moving the
       correction's way; paired runs follow in row 55.
     - Rows lock_transistors_typical, lock_transistors; ``test_growing_error_fails_though_up_is_longer``,
       ``test_swapped_sign_fails``.
   * - 19
     - The settling run's oscillator is anchored at the wrong lock voltage.
     - medium
     - The measured curve shifted to the whole loop's trimmed lock voltage; stop outside 0.30 to
       0.80 V.
     - Rows lock_typical, lock; ``test_curve_lookup_between_points``,
       ``test_anchored_curve_passes_through_the_target``.
   * - 20
     - A decaying tank reads as an oscillator.
     - medium
     - Frequency only where the swing holds a least value and neither decays nor grows.
     - ``test_decaying_sine_fails``, ``test_ring_that_stops_halfway_fails``.
   * - 21
     - C2 = 60 fF; the resonant coupling is not shown.
     - medium
     - C2 swept at three corners; 15 fF, the largest value clean at every corner.
     - ``make c2-sweep``, ``runs/c2_sweep.md`` (present cells). Pending: ``fault_circuit_loop``,
       ``ring_start_rest``.
   * - 22
     - PH1 and PH2 carry rot_det's data inputs on top of a full rot_load.
     - medium
     - ``rot_dload`` on PH0 and PH3 to PH7, ``rot_load`` on every phase but PH0.
     - Notes bench admittance; ``tran_spacing_deg``. Pending: ``elvox:spec:phase_spacing_corners``.
   * - 23
     - The bank's off switches conduct at ff_cold.
     - medium
     - Off nodes rest at 0.55 of VDD on a divider from the inverted bit.
     - Row core_stress, which includes the bank switches.
   * - 24
     - Bench figures untested; run time heading past CI's.
     - medium
     - Every figure computed in ``elvox/measure.py`` with known-answer tests; CPU table from the logs.
     - ``make test``; ``runs/cpu_whole_run.md``. Pending: ``run_time``.
   * - 25
     - A pump-step calibration clips and measures the wrong quantity.
     - high
     - Chord between hold levels made like VMID, 8192 cycles a level.
     - Rows bandwidth and peaking after calibration; logic cases ``target_sweep``,
       ``calibration_fails``.
   * - 26
     - The calibration has no sound place in the sequence; no reaching band hangs it.
     - high
     - Search, calibration with VCTRL held, then closing, LOCK and arming; every wait times out into
       HOLD with BAND_FAIL, GAIN_FAIL or ROT_FAIL.
     - Logic cases ``no_band_reaches``, ``calibration_fails``, ``lock_timeout``,
       ``drift_after_lock``.
   * - 27
     - The search can't resolve a band step; REF_CK can't count the divider.
     - high
     - Final comparison over 1024 cycles; FB_CK and Q4 counters crossed in Gray code.
     - Logic case ``target_sweep``. Pending: ``elvox:spec:flow_routing``.
   * - 28
     - The monitor can't reach its resolution with 8 bits over a rail-to-rail ladder.
     - high
     - Logic search on the zero and 90-degree codes. The ladder and cells are not built.
     - Logic case ``monitor_search``. Pending: ``elvox:spec:monitor``, ``monitor_scale``,
       ``ph_mux``, ``xor_cml``, ``rc_avg``, ``comp``, ``mon_dac``.
   * - 29
     - The CPU budget is spent: 96 to 109 CPU-minutes for the loop bench alone.
     - high
     - CPU measured by bench, run and corner; one deck at a time in each bench.
     - ``runs/cpu.md``, ``runs/cpu_whole_run.md``. Pending: ``run_time``.

After the logic, model and corners
----------------------------------

Rows 30 to 39 are faults of the calibrated loop, rows 40 to 43 those of the revised plan with the
regulated rail.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 31 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 30
     - A result cache reused 122 decks, and a fault reran two decks.
     - high
     - Cache removed; every deck simulated in the run that prints its figure.
     - ``tests/test_cpu_table.py``; ``runs/cpu_whole_run.md``.
   * - 31
     - XSPICE devices cut trtol to 1: steps of 1.3 ps, and the pilot 3.5 MHz off.
     - high
     - ``set xtrtol=7``; one ``tran 5p`` setting in the search, tuning, pilot and transistor runs.
     - ``runs/loop_cpu.md``; ``pilot_offset_mhz`` of the loop bench.
   * - 32
     - The tones' pushing applied at every frequency; the ring with its buffers pushes 19.7 MHz/V
       below 3 MHz.
     - high
     - Taps and phase buffers on VREG; pushing taken by frequency (step to 3 MHz, tones from
       25 MHz, the largest between).
     - ``test_oscillator_pushing_by_band``, ``test_supply_jitter_follows_each_band``,
       ``test_step_pushing_size_and_sign``; rows push_low, supply_jitter. Pending: both.
   * - 33
     - The agreement uses typed filter and pump values; a gain 1.3 times high scores 14.5 %.
     - high
     - Filter and pump simulated at the corner; the logic's ICP code; ``loop.gain_ratio`` held
       within 15 %.
     - ``test_step_agreement_follows_the_filter``; rows model_agreement, gain_ratio. Pending:
       ``elvox:spec:gain_ratio``, ``pump_large_signal``.
   * - 34
     - The ring check passes a dead ring or a free-running first divider.
     - high
     - Q4 counted at codes 15 and 0, 10 counts apart in the tuning direction; rot_det reset with
       RING_EN.
     - Logic case ``ring_faults``; ``make deck STEP=rot_det`` at three corners.
   * - 35
     - The logic bench restates the RTL, and its stale plant calibrates under 2.5 MHz.
     - medium
     - The plant takes the levels, filter and channel as built.
     - Logic case ``target_sweep`` (calibrated bandwidth of every start).
   * - 36
     - The model has no pump mismatch.
     - medium
     - UP and DN currents at each band's code and lock voltage; static offset and mismatch spur.
     - Mismatch tests in ``tests/test_model.py``; ``static_offset_ps``, ``spur_model_dbc``.
       Pending: ``pump_mismatch_model``.
   * - 37
     - Figures from benches outside the repository; stale notes.
     - medium
     - Notes benches in ``benches/`` (``make bench-notes``); figures not rerun listed.
     - ``runs/notes_benches.md``, ``runs/unconfirmed.md``; ``tests/test_notes.py``.
   * - 38
     - The cold start is blamed on the search; 147.5 of 192.2 us is calibration.
     - low
     - The lock time printed with its parts (``lock_cal_us`` and the others).
     - Row cold_start (stretch). Pending: ``stretch_rows``.
   * - 39
     - Worst-case picks tested with equal values.
     - low
     - Unequal values in both orders.
     - ``test_step_prints_the_worst_band``, ``test_spur_takes_the_largest_kvco_in_both_orders``,
       ``test_loop_pushing_takes_the_largest_in_both_orders``.
   * - 40
     - vreg has no working point at ss_hot: a 1 mm pass device sits in triode at 20 mA.
     - high
     - 4 mm pass device on a PMOS diode of 1/57 its width, rail 0.85 V, 600 pF on VREG.
     - Rows vreg_headroom, vreg_margin, vreg_rejection_light, vreg_rejection_heavy; the vreg step
       at the crossings; ``tests/test_vreg.py``.
   * - 41
     - A rail reference made like VMID spreads three times its window.
     - high
     - VREFR from two substrate pnps in rppd ratios.
     - ``vreg_vrefr_v``, ``vreg_v`` at every corner and crossing. No mismatch sample run.
   * - 42
     - The start-up line of the CPU table is half what its runs need.
     - medium
     - Not built yet (start-up bench).
     - Pending: ``elvox:spec:startup``, ``startup_noise_starts``.
   * - 43
     - The doubled mode passes the ring check by a divide-by-4 lock; rot_det holds a stale 1.
     - medium
     - rot_det reset while RING_EN is low; a clockless sample reads as a wrong rotation.
     - ``runs/upper_mode.md``; logic case ``ring_faults``.

After the regulated rail
------------------------

Rows 44 to 52 are faults of run J's design, rows 53 to 57 those of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 31 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 44
     - The pushing benches hold the band bits still; with the bits on VDD the chip pushes -39, -58
       and -37 MHz/V.
     - high
     - Not built yet.
     - Rows push_low, supply_jitter with the bits following. Pending: ``elvox:spec:push_low``,
       ``elvox:spec:supply_jitter``.
   * - 45
     - The supply model fills 3 to 25 MHz with figures measured elsewhere.
     - high
     - Not built yet.
     - Row supply_jitter. Pending: ``elvox:spec:supply_jitter``.
   * - 46
     - The transistor run is not in lock; its drift lets a loop at 0.4 of the model's gain pass.
     - high
     - A lead-in of three reference cycles closed at zero error, then a reference phase step in the
       generator; VREG written; the model anchored at the run's own channel voltage.
     - Rows lock_transistors, model_agreement, gain_ratio at every corner (run L).
   * - 47
     - A row once met (model_agreement) stands on the pending list.
     - high
     - model_agreement and gain_ratio off the pending list; each pending reason checked against its
       run.
     - Rows model_agreement and gain_ratio at every corner (run L).
   * - 48
     - The run-time record is taken from loaded machines.
     - medium
     - Each transient deck writes its accepted time points; ``make cpu-table`` lists them beside CPU
       time and names its run; bandwidth and peaking on the gain bench.
     - ``tests/test_cpu_table.py``, ``test_accepted_points_of_two_transients``;
       ``runs/cpu_whole_run.md`` of run L, alone on the machine.
   * - 49
     - vreg's margin is read 8 to 11 degrees high by voltage injection alone.
     - medium
     - Not built yet.
     - Row vreg_margin at every corner and both crossings.
   * - 50
     - VREFR's filter at 0.64 MHz lets the rail's noise exceed the oscillator's share.
     - medium
     - Not built yet.
     - vreg's noise in the jitter budget. Pending: ``elvox:spec:jitter``.
   * - 51
     - The detector's shortest pulse is 540 ps at tt.
     - low
     - A detector of transistor-level flip-flops, reset by an rppd and MOS-capacitor timer, each
       output rising a blanking delay after its flip-flop: 219 to 234 ps at the corners and
       crossings, 74 ps or more over the pump's turn-on.
     - Notes benches pfd and deadzone (``runs/notes_benches.md``); row ref_spur (run L).
   * - 52
     - Notes describe earlier designs as current; this table is long and stale.
     - medium
     - One row a finding; notes rerun on the present cells or named with their run and commit;
       attempts in the failure notes.
     - ``runs/ring_divider_start.md``, ``runs/c2_sweep.md``, ``runs/notes_benches.md``.
   * - 53
     - A gate level filtered from VDD passes DC and 37 % at 100 kHz.
     - high
     - Not built yet.
     - Row push_low with the bits following. Pending: ``elvox:spec:push_low``.
   * - 54
     - With the bits held the chip still pushes -6 to -10 MHz/V, +0.6 explained.
     - high
     - Not built yet.
     - The pushing step's table path by path. Pending: ``elvox:spec:push_low``.
   * - 55
     - A five-cycle lead-in leaves a drift of 1.4 MHz or more deciding the step.
     - high
     - Paired runs, identical up to a +150 and a -150 ps step, judged on half their difference;
       half their sum printed.
     - A test with about 1.8 MHz of drift of each sign and 0.4 of the model's gain, which must fail;
       rows lock_transistors_typical, lock_transistors (run L).
   * - 56
     - Two VTUNE points near lock give the calibration a straight line.
     - medium
     - The gain bench reads VMIDL, VMID and VMIDH from bias_ref in the same deck and the lock point
       with its slope.
     - A model test with a bent curve (183 against 243 MHz/V); rows bandwidth and peaking on the gain
       bench and the filter fault (run L).
   * - 57
     - The run-time table had 9 CPU-minutes left.
     - medium
     - Not built yet.
     - ``runs/cpu_whole_run.md`` of each whole run, with time points. Pending: ``run_time``.
   * - 58
     - The register description reads GAIN_FAIL as a loop off its window, but band 11 at ff_cold
       ends at code 7 with GAIN_FAIL inside the window.
     - low
     - The calibration text says what GAIN_FAIL with LOCK means.
     - Rows bandwidth and peaking at ff_cold (run L).
