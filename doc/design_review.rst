Design review
=============

The plan was reviewed twice before circuit work, by reading and arithmetic, and the first closed loop
was reviewed once more with its netlists, benches and waveforms. Each finding is kept below with its
failing case, severity, the fix as built and the run or test that covers it. A test named here is in
``tests/`` (pytest) or is a case of the logic bench in ``tb/cases.py``; a figure is printed by the bench
named, and a row of the specification is recorded in ``runs/table.md`` and ``runs/values.csv``. Where
the covering run belongs to a part that is not built yet, the row says so and names the item that
stands for it in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - With Icp 200 uA, R1 17 kohm, C1 17 pF and Kvco 150 MHz/V the jitter-transfer bandwidth is
       3.83 MHz, so Kvco 4 % high leaves the 2.5 to 4 MHz window.
     - high
     - The impedance level was cut by three (finding 9): Icp 450 uA at code 4 of a 3-bit ICP (270 to
       585 uA), R1 4.67 kohm, C1 75 pF. Icp comes from the rppd-set unit current, so Icp R1 tracks
       the resistor corner, and the logic calibrates ICP from a chord of hold levels (finding 15).
     - Rows bandwidth and peaking (``model.bw_mhz``, ``model.peaking_db``) for every band that reaches
       4.0 GHz at every corner. ``tests/test_model.py::test_loop_gain_against_window``: 0.6 and 1.15
       times the loop gain miss the window, 0.85 lies inside.
   * - 2
     - A search against the 4.0 GHz count ends one band low and needs VTUNE outside 0.30 to 0.80 V at
       ss_hot.
     - high
     - Nearest-band search in the logic, with the final code compared against its neighbour over
       1024 cycles. Two or three bands reach 4.0 GHz at every corner.
     - Row band_overlap (``model.overlap_frac``) at every corner. Logic case ``target_sweep`` (the
       target across a band in tenths of a step at Kvco 0.88 and 1.12 times nominal).
   * - 3
     - Rippling TSPC stages in the feedback path push about 230 ps/V against 40 ps/V on the reference
       side.
     - high
     - Feedback edge retimed by a CML flip-flop (``retime``, tailed clock pairs) on the 1 GHz CML clock.
       Reference received by a CML pair with one VSS-referred bias. Both paths end in ``cml2cmos``.
     - Model bench pushing step: ``path_diff_ps_per_v`` and ``buf_ps_per_v`` with a supply sine at every
       corner, feeding row supply_jitter. The crossings are recorded in ``runs/crossings.md``. Pending:
       ``path_diff_crossings`` (30 to 43 ps/V at two crossings) and ``elvox:spec:supply_jitter``.
   * - 4
     - The crossed ring admits 45, -45 and 135 degrees a core and an upper mode near twice the
       frequency, and a run that starts in one mode proves nothing about start-up.
     - high
     - Coil loss split between series and parallel resistance, so Q is ``coil_q`` from 3.5 to 4.5 GHz
       and falls near 8 GHz. Band code 15 is the largest capacitance. ``rot_det`` samples PH1 and PH2
       on PH0 (finding 11) and the logic checks ROT before it searches. The transistor run starts the
       ring from a current kick and ``elvox/measure.py`` judges mode and phase order from its
       waveforms.
     - Rows lock_mode and phase_order (loop bench transistor run, every corner). Logic case
       ``wrong_rotation_at_start``. Pending: ``elvox:spec:startup``, ``startup_noise_starts`` and
       ``fault_circuit_loop`` (the crossed-T3 fault).
   * - 5
     - The loss-of-lock flag fires during every band search and restarts it.
     - medium
     - Loss of lock is armed only in the locked state, and a re-search starts on the event, not on the
       sticky flag.
     - Logic cases ``drift_after_lock`` (one search, lock held, exactly one re-search after a frequency
       step) and ``loss_without_research``.
   * - 6
     - The phase-spacing budget is short by about 1 degree.
     - medium
     - Every phase buffer drives an identical ``div_drv`` whose load is a replica of the divider's
       clock input (``div_load``), and every phase carries the same share of ``rot_det``
       (``rot_load``, ``rot_dload``). Buffer input pairs of 9 um2. The coil model takes a relative error
       ``dl`` for the mismatch run.
     - Pending: ``elvox:spec:phase_spacing`` and ``elvox:spec:phase_spacing_corners`` (the phases bench).
       The loop bench prints the spacings of its transistor run (``tran_spacing_deg``), and the notes
       bench admittance compares each copy with the input it copies (``doc/chain_notes.md``).
   * - 7
     - The monitor bench and the oscillator sweeps overrun CI.
     - high
     - The loop bench measures only what its runs need (tuning at the preset band, the feedback
       timing), and runs the settling and transistor runs side by side. The ring step turns bits off
       within one transient and measures the inner points only where a band reaches 4.0 GHz.
     - Timed whole run recorded in ``runs/wall_time.md`` and ``runs/cpu_whole_run.md``, over its budget:
       pending ``run_time``. The monitor's benches are pending (``elvox:spec:monitor``).
   * - 8
     - The third pole's capacitor loads the second: 2 kohm with 2 pF costs 12 degrees of margin.
     - high
     - Superseded by finding 9, which sizes the filter for the measured varactor load.
     - Rows bandwidth and peaking from the loop model built with the filter's values at the corner
       (lpf deck) and the ring step's measured VTUNE load.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 9
     - A 2.5 % fine range at 4 GHz needs varactors whose swing alone puts well over 1 pF on VTUNE,
       against 0.35 pF allowed for C3. Peaking then exceeds 2 dB.
     - high
     - Filter impedance cut by three: Icp and C1 tripled, R1 4.67 kohm, C1 75 pF, C2 1.75 pF, R3 2.0
       kohm, C3 0.1 pF, so that the cores' load (1.1 to 1.6 pF) is the third pole's capacitance. The
       ring step and the loop bench's tuning run measure the load with its channel lag
       (``vtune_load_pf``, ``tune_vtune_load_pf``), and the loop model and the settling run carry it.
     - Rows bandwidth, peaking and model_agreement at every corner. ``tests/test_channel.py`` (the load
       fit) and ``tests/test_model.py::test_channel_lag_widens_and_peaks``.
   * - 10
     - While locked, a frequency error under 1/64 (62 MHz) never gives a window count two off, so loss
       of lock is not flagged, and a small offset can still set lock.
     - high
     - While locked the logic keeps a running feedback-minus-reference count that is never cleared
       between windows, and flags a move of two from its value at lock.
     - Logic case ``drift_after_lock``.
   * - 11
     - A start kick of either sign gives the same start, and PH2 alone accepts the -135 degree
       rotation, in which PH2 also reads low at PH0's edge.
     - high
     - ``rot_det`` samples PH1 and PH2, and ROT is high only when both are low, which only the +45
       degree rotation gives.
     - Notes bench rot_det (four rotations from synthetic phases, ``doc/chain_notes.md``). Logic case
       ``wrong_rotation_at_start``. Pending: ``startup_noise_starts``.
   * - 12
     - The monitor scales from the zero to the 45-degree mean, which assumes a straight XOR
       characteristic. Real edges make it read deviations about 1.9 times too large.
     - high
     - The logic's monitor search reads the zero and 90-degree codes and reports each pair against the
       mean. The monitor's cells are not built.
     - Logic case ``monitor_search`` against a modelled monitor. Pending: ``monitor_scale`` and
       ``elvox:spec:monitor``.

Review of the first loop
------------------------

The first closed loop was read as a whole and its single blocks were simulated again at the corners
and at three crossings. The revised plan for the logic, calibration, model and run time was then read
against the specification alone, by reading and arithmetic. Rows 13 to 24 are the faults of the first
loop, rows 25 to 29 those of the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 13
     - The core's enable switch sat between the tail mirror and its diode and starved the diode (5 uA
       of 40 at ss, 1.14 V, -40 C, where the ring did not start), and the tail current followed VDD.
     - high
     - The enable is out of the reference path: EN low pulls the tail gates to VSS and the mirror
       gate to VDD. The 20 uA unit sets the current through a 40 uA diode at a tail ratio of 36,
       with each primary's tap fed through 58 ohm.
     - Model bench ring step (``model.core_ma``) at every corner; the slow, cold crossing in
       ``runs/crossings.md`` (-5.0 % against tt). Pending: ``core_current`` (below the plan's 3.5 mA).
   * - 14
     - The adaptive tail ran away at ff_cold: 5.7 mA a core, gate-drain 1.90 V and drain-source 1.72 V.
     - medium
     - C_F cut to 10 fF (3 % of the drain swing on the tail gate). The shared source node is kept
       because separate sources started in the 135 degree mode. Each primary's tap is fed through
       58 ohm with 15 pF, which lowers the drains' common mode, and the bank's off nodes rest at 0.55
       of VDD.
     - Row core_stress (``model.core_vmax_v``, the project's own 1.6 V) at every corner.
   * - 15
     - With ICP fixed the loop bandwidth left its window at ss_hot (4.11 MHz) and ff_cold (2.30 MHz),
       and a chord from VMID to VMIDH misreads the lock point's Kvco.
     - high
     - Loop-gain calibration in the logic from a chord of hold levels on the lock point's side
       (VMIDL 0.42, VMID 0.55, VMIDH 0.65 V, unit currents into rppd, inside 0.35 to 0.75 V at every
       corner and crossing), the chord below VMID scaled by 49/64 to the upper chord's span,
       TARGET 820 to centre the bandwidth in its window, and a slope beyond the codes' reach
       flagged by GAIN_FAIL while the loop still closes at the end code.
     - Rows bandwidth and peaking after the logic's calibration in Icarus, for every band that reaches
       4.0 GHz at every corner (``model.bw_uncal_mhz`` printed beside them), and row cold_start. The
       hold levels at the crossings are in ``runs/crossings.md``. Pending: ``kvco_flatness``, which
       limits the chord's reading.
   * - 16
     - VVAR followed VDD by 0.69 V/V and the varactor string by 0.21 to 0.26.
     - high
     - VVAR from a PMOS follower on a filtered diode of one unit and VG2 on a PMOS diode of two units,
       both with weak-inversion pull-ups, and held by MOS capacitors of 200 and 50 pF against the
       charge that the varactor gate feeds couple from the drains. The varactor is a floating pair
       whose gate and channel both carry the drains' ripple, and the string is removed.
     - Model bench pushing step (``transfer_vvar_pct``, ``transfer_vg2_pct``) at every corner, and the
       notes bench bias_ac at the corners and the slow, cold crossing (``doc/vco_notes.md``). Pending:
       ``bias_supply_rejection`` (VG2 at ss_hot) and ``elvox:spec:supply_jitter``.
   * - 17
     - The first divider did not divide at band 15 at ss_hot without the bench's kick.
     - high
     - Cross-coupled pairs 1.75 times the data pairs, 1.5 kohm loads, 20 uA/um: both stages divide
       from rest without a kick.
     - Model bench divider step (``model.div_min_swing_mv``, ``model.div_margin``) at every corner, and
       its crossings in ``runs/crossings.md``; the notes bench chain divides by 32 from rest at 3.6 to
       4.4 GHz. The ring's own start from rest at band 15 at ss_hot failed
       (``runs/ring_divider_start.md``): pending ``ring_start_rest``.
   * - 18
     - The transistor run judged lock at the detector, whose sign the bench's set-up fixes.
     - high
     - The reference lags by the applied error, and ``loop.tran_sign_ok`` is 1 only when the phase
       error from FB_CK against REF_CK has shrunk to half or less by the tenth cycle. Every cycle's
       error is printed, the UP/DN balance only as a diagnostic.
     - Rows lock_transistors_typical and lock_transistors at every corner.
       ``tests/test_loop.py::test_growing_error_fails_though_up_is_longer`` and
       ``test_swapped_sign_fails``.
   * - 19
     - The settling run's oscillator took one slope from the ring-and-tree run, anchored at the wrong
       lock voltage, and nothing checked the window.
     - medium
     - The behavioural oscillator follows the measured tuning curve, shifted to pass through 4.0 GHz
       at the whole loop's trimmed lock voltage; the bench stops when that voltage leaves 0.30 to
       0.80 V.
     - Rows lock_typical and lock at every corner. ``tests/test_loop.py::test_curve_lookup_between_points``
       and ``test_anchored_curve_passes_through_the_target``.
   * - 20
     - A decaying tank read as an oscillator.
     - medium
     - Frequency is measured only where the swing holds a least value and neither decays nor still
       grows.
     - ``tests/test_oscillator.py::test_decaying_sine_fails`` and ``test_ring_that_stops_halfway_fails``.
   * - 21
     - C2 = 60 fF leaves the gate-side resonance near 6 GHz, and the resonant coupling was not shown.
     - medium
     - C2 swept at tt, ss_hot and ff_cold (frequency, mode from kicks of both signs and a burst at
       the gate-side resonance, V2/V1, a Leeson estimate of noise). 30 fF holds the doubled mode at
       ff_cold band 0 once started, and 60 fF starts it from rest at tt, so C2 is 15 fF.
     - The sweep (``make c2-sweep``, outside CI), rerun this round on the core as built and recorded in
       ``runs/c2_sweep.md``. Pending:
       ``fault_circuit_loop`` (an oversized-C2 or crossed-T3 fault for the startup row) and
       ``ring_start_rest``.
   * - 22
     - PH1 and PH2 carried rot_det's data inputs on top of a full rot_load.
     - medium
     - rot_det's data-input load (``rot_dload``) is copied on PH0 and PH3 to PH7, and rot_load on
       every phase but PH0.
     - Notes bench admittance (each copy against the input it copies). The loop bench's transistor run
       prints every spacing (``tran_spacing_deg``). Pending: ``elvox:spec:phase_spacing_corners``.
   * - 23
     - The bank's off switches were held at VSS and conducted under the swing at ff_cold.
     - medium
     - Each switch node is fed through its rppd from the inverted bit, with 60 kohm to VSS, so an off
       switch rests at 0.55 of VDD, which keeps its node's peak below 1.6 V as it swings with the
       drains.
     - Row core_stress at every corner (``model.core_vmax_v`` includes the bank switches).
   * - 24
     - Figures computed in the bench were untested, and the run time was heading past CI's.
     - medium
     - Every bench figure is computed in ``elvox/measure.py`` with known-answer tests; the loop
       bench's trim is folded into its pilot; CPU time a bench and corner is generated from the whole
       run's logs by ``make cpu-table``.
     - ``make test``. The timed whole run in ``runs/wall_time.md`` and ``runs/cpu_whole_run.md`` is
       over its budget: pending ``run_time``.
   * - 25
     - A pump-step calibration measures the wrong quantity.
     - high
     - Calibration from a chord of hold levels made like VMID, counted over 8192 cycles a level after
       8.2 us of settling, ICP chosen so that (6 + ICP) times the count difference is nearest the
       target.
     - Rows bandwidth and peaking after the calibration at every corner. Logic cases ``target_sweep``
       (Kvco 0.88 and 1.12 times nominal) and ``calibration_fails``.
   * - 26
     - The calibration had no sound place in the sequence, and with no band reaching 4.0 GHz the
       sequencer waited for ever.
     - high
     - Search, then calibration with VCTRL held, then the loop closed, LOCK and arming. Every wait
       has a timeout ending with HOLD and a flag (BAND_FAIL, GAIN_FAIL, ROT_FAIL). A slope beyond
       the ICP codes' reach is flagged by GAIN_FAIL and the loop still closes at the end code,
       while a slope of zero or less stops with HOLD.
     - Logic cases ``no_band_reaches``, ``calibration_fails``, ``lock_timeout`` and ``drift_after_lock``
       (exactly one re-search, no loss during calibration).
   * - 27
     - The band search could not resolve a band step, and REF_CK could not count the divider.
     - high
     - Final comparison over 1024 cycles; FB_CK and Q4 counted by their own counters and crossed to
       REF_CK in Gray code.
     - Logic case ``target_sweep``. Pending: ``elvox:spec:flow_routing`` (the flow's clock groups).
   * - 28
     - The monitor could not reach its resolution.
     - high
     - The logic's monitor search reads the zero and 90-degree codes and reports each pair against
       the mean. The monitor's cells are not built.
     - Logic case ``monitor_search`` against known skews. Pending: ``elvox:spec:monitor``,
       ``monitor_scale`` and the monitor's cells (``ph_mux``, ``xor_cml``, ``rc_avg``, ``comp``,
       ``mon_dac``).
   * - 29
     - The CPU budget was already spent.
     - high
     - CPU time measured a bench, run and corner in ``runs/cpu.md``, and generated for the whole run
       in ``runs/cpu_whole_run.md``. Each bench simulates one deck at a time under signoff, so the
       run never holds more simulations than cores, and the ring step's later slots follow the
       change that starts them.
     - Timed whole run in ``runs/wall_time.md`` (run I, 250.5 CPU-minutes) and the floor of the
       benches as built in ``runs/cpu.md``; the excess over 120 CPU-minutes is pending ``run_time``.

Third review
------------

The calibrated loop (19 of 30 items met on the schematic at tt, ss_hot and ff_cold, supply jitter
missed) was read again by arithmetic and with single runs: the core, its biases and pushing benches,
the loop bench and its CPU time, the control logic with its bench and the model, and the documents,
tests and pending list. Eleven ring runs at tt separated the pushing paths, one 8 ns piece of the
transistor run was timed with two step settings, the logic bench was run with two added cases, and
the loop was recomputed by an independent continuous calculation. The revised plan (the regulated
rail, the run-time table, the ring check) was then read against the specification alone, by
arithmetic, with a PMOS k' of 30 to 60 uA/V2 at ss and 125 C and an Early voltage of 1 to 3 V.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 30
     - A content-addressed result cache reused 122 decks (92 CPU-minutes) in the whole run, the
       filter fault reran two decks instead of its bench, and two pending figures came from a run
       built on another run's results.
     - high
     - The cache, its markers and their tests are removed. Every deck is simulated in the run that
       prints its figure, and a fault reruns its bench in full.
     - ``runs/cpu_whole_run.md`` of run I, generated from the logs of every deck of that run;
       ``tests/test_cpu_table.py``.
   * - 31
     - With XSPICE devices in a deck ngspice cut trtol to 1 for the whole circuit: the transistor
       run stepped at 1.3 ps where it asked for 5, and the pilot read 3.5 MHz apart from the tuning
       run for the step size alone.
     - high
     - ``set xtrtol=7`` in the pilot and transistor decks, and one ``tran 5p`` setting across the
       band search, tuning, pilot and transistor runs. The bench prints ``pilot_offset_mhz``.
     - Loop bench at tt with both decks at xtrtol=7 and the earlier start: the ten errors within
       4 ps and the output frequency within 0.15 MHz of run G, the pilot at 10.9 s a simulated ns
       against 30.1, the transistor run at 11.1 against about 22 (``runs/loop_cpu.md``); the CPU
       table of run I (``runs/cpu_whole_run.md``).
   * - 32
     - The model applied the supply tones' pushing at every frequency, and the ring with its
       buffers and tap pushes 19.7 MHz/V below 3 MHz, more than the loop allows.
     - high
     - The four coil taps and the eight phase buffers run from VREG (0.85 V from vreg); the 58 ohm
       tap feeds are gone and the tails carry 44 units. The model takes the ring's pushing by the
       ripple's frequency: the whole shift of a 20 mV supply step, every path settled, up to 3 MHz
       (``push_low_mhz_per_v``), the 25 and 50 MHz tones from 25 MHz up, and the largest of the
       three in between, where none was measured. The whole pushing below 3 MHz is the project's
       own row push_low (5 MHz/V).
     - ``test_oscillator_pushing_by_band`` and ``test_supply_jitter_follows_each_band`` in
       ``tests/test_model.py`` (both orders), ``test_step_pushing_size_and_sign`` in
       ``tests/test_pushing.py``; rows push_low and supply_jitter at every corner (run J); the
       pushing step at the two crossings in ``runs/crossings.md``. Both rows stay in
       ``signoff/pending`` with their figures.
   * - 33
     - The model agreement was built from typed filter and pump values at every corner and scored a
       loop gain 1.3 times too high at 14.5 %.
     - high
     - The model takes R1, C1, C2, R3 and C3 from the lpf deck's .ac and the pump's current as the
       slope of its charge a cycle against skew in pulse mode, both at the corner and the trimmed
       lock voltage; the typed values are gone. The runs use the ICP code that the logic's own
       calibration picks on the bench's tuning curve and hold levels. ``loop.gain_ratio``, the
       loop-gain factor fitted between each run and the model, is held within 0.85 to 1.15 as the
       project's own row. The transistor run starts with the reference leading, against the ring's
       own start-up drift, and needs VTUNE to rise.
     - ``test_step_agreement_follows_the_filter``, the ``pump_gain`` and gain-fit tests in
       ``tests/test_loop.py``; rows model_agreement and gain_ratio at every corner (run H). The
       settling run's ratio at ff_cold is listed in ``signoff/pending`` (``elvox:spec:gain_ratio``,
       ``pump_large_signal``). Since the taps and buffers moved to the rail, the transistor run at
       ff_cold misses the agreement (32.1 %, run J), because the rail recovers from the ring's start
       inside its ten cycles (``elvox:spec:model_agreement``).
   * - 34
     - The ring check accepted a dead ring or the doubled mode: a free-running first divider gives
       127 to 148 Q4 counts in 64 cycles, inside the accepted 96 to 160, and rot_det held its last
       value when PH0 stopped.
     - high
     - Q4 is counted at codes 15 and 0, and code 0 must read 10 or more counts higher (half the
       20-count step), with ROT high through both windows. rot_det is reset while RING_EN is low,
       its second comparator reads a clockless sample as a high PH2, and the logic's copy of ROT is
       cleared with it.
     - Logic case ``ring_faults`` (dead ring and free-running doubled mode, each ROT_FAIL with HOLD);
       the rot_det step (``make deck STEP=rot_det``) at tt, ss_hot and ff_cold.
   * - 35
     - The logic bench's calibration checks restated the RTL's constants, and its plant had the
       first loop's hold levels and filter, with which 15 of 20 target_sweep starts calibrated
       under 2.5 MHz.
     - medium
     - The plant takes the hold levels as built (0.420, 0.55 and 0.651 V), the filter of the cell
       and the varactor channel. Each target_sweep start's calibrated bandwidth is computed by the
       loop model from the plant's values and the chosen code.
     - Logic case ``target_sweep``: 20 starts on both sides of VMID, 2.896 to 3.314 MHz, no listed
       miss (logic bench, run H).
   * - 36
     - The model had no pump mismatch.
     - medium
     - The loop model takes UP and DN currents from the pump step at each reaching band's code and
       lock voltage and the detector's pulse width from the spur step, and prints the static
       phase offset and the mismatch's reference spur beside the spur step's figure.
     - Pump-mismatch tests in ``tests/test_model.py`` (known answers, both orders, garbled sweep);
       ``static_offset_ps`` and ``spur_model_dbc`` at every corner (run H).
   * - 37
     - Figures in the notes came from testbenches outside the repository, and some notes were
       stale (C3, supply jitter, a record that showed a failure).
     - medium
     - The notes' benches are in ``benches/`` and run by ``make bench-notes``, outside CI. Each
       figure names its run, figures that were not rerun are listed in ``runs/unconfirmed.md``, and
       the notes describe the design as built, with attempts in the failure notes.
     - ``runs/notes_benches.md``; ``tests/test_notes.py``.
   * - 38
     - The pending list blamed the band search for the cold start, where 147.5 of 192.2 us is
       calibration.
     - low
     - The model bench prints the lock time with its parts (``lock_bias_us``, ``lock_ring_us``,
       ``lock_search_us``, ``lock_final_us``, ``lock_cal_us``, ``lock_close_us``). The stretch row
       stays unmet, with that breakdown.
     - Model bench at every corner (run H); pending ``stretch_rows``.
   * - 39
     - Worst-case picks were tested with equal values.
     - low
     - Tests with unequal values in both orders for the supply jitter and the model spur over bands,
       the spur step's Kvco and reset width, and the pushing maxima.
     - ``test_step_prints_the_worst_band``, ``test_spur_takes_the_largest_kvco_in_both_orders``,
       ``test_spur_step_reads_the_reset_width`` and the pushing pick's test in
       ``tests/test_pushing.py``.
   * - 40
     - vreg has no working point at ss_hot: with 0.17 V or less across a 1 mm pass device at 20 mA
       it sits in triode and rejects 0 to 1 dB.
     - high
     - A 4 mm pass device (L 0.13 um) at a rail of 0.85 V, which leaves 0.29 V across it at
       1.14 V. Its gate sits on a PMOS diode of 1/57 of its width whose current an NMOS sink from
       the OTA sets, because an NMOS source follower would need its input above VDD; the gate node
       is then low in impedance and the rail's 200 pF sets the dominant pole from 5 to 25 mA.
     - Rows vreg_headroom, vreg_margin, vreg_rejection_light and vreg_rejection_heavy (the
       project's own) from the model bench's vreg step at every corner (run J); the step at ss,
       1.14 V, -40 C and at ff, 1.14 V, 125 C in ``runs/crossings.md``; the notes job ``pass`` for
       the width; the measurement tests in ``tests/test_vreg.py``.
   * - 41
     - The rail's reference, made like VMID, spreads three times its window.
     - high
     - VREFR is made from two substrate pnps (one and eight at equal currents) in rppd ratios: a
       PTAT share from their emitters' difference and a CTAT share from one emitter. It spreads
       0.3500 to 0.3525 V over the corners and both crossings, and vreg's divider sets the rail at
       2.43 times VREFR.
     - ``vreg_vrefr_v`` and ``vreg_v`` from the vreg step at every corner (run J) and at both
       crossings (``runs/crossings.md``); the notes bench bias shows bias_ref's other outputs
       unchanged. No mismatch sample has been run.
   * - 42
     - The start-up line of the CPU table is half what its runs need.
     - medium
     - Belongs to the start-up bench, which is not built: starts capped at 20 ns, the favoured noise
       starts carrying the kicks, and the start-up fault failing a row of one start.
     - Pending: ``elvox:spec:startup`` and ``startup_noise_starts``.
   * - 43
     - The doubled mode could pass the ring check by a divide-by-4 injection lock, and rot_det's
       latch could hold a stale 1.
     - medium
     - rot_det is reset while RING_EN is low and reads a clockless sample as a wrong rotation. The
       first div2_cml and rot_det were run at 8.0, 8.6 and 9.1 GHz: the divider runs free at the
       first two and locks to a quarter of the input at 9.1 GHz, and ROT is low at all three.
     - ``runs/upper_mode.md`` (``make deck STEP=upper_mode``, tt); logic case ``ring_faults``
       (quarter-locked doubled mode with ROT stale, ROT_FAIL with HOLD).
