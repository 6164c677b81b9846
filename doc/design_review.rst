Design review
=============

The plan was reviewed twice before circuit work, by reading and arithmetic. Each finding is kept below
with its failing case, severity, the fix as built and the run or test that covers it. Where the covering
test belongs to a part that is not built yet, the row says so and the matching item stands in
``signoff/pending``.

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
     - Loop set for 3.1 MHz and 1.5 dB at Kvco 200 MHz/V. The impedance level was later cut by three
       (finding 9): Icp 450 uA at code 4 of a 3-bit ICP (270 to 585 uA), R1 4.67 kohm, C1 75 pF.
       Icp comes from the rppd-set unit current, so Icp R1 tracks the resistor corner.
     - Pending: ``model.bw_mhz`` and ``model.peaking_db`` need the loop model. The loop bench prints
       Kvco at the preset band (``tune_kvco_mhz_per_v``).
   * - 2
     - A search against the 4.0 GHz count ends one band low and needs VTUNE outside 0.30 to 0.80 V at
       ss_hot.
     - high
     - Fine range of two band steps or more is the oscillator's target. The nearest-band search is
       logic.
     - Pending: logic bench sweep and ``model.overlap_frac``.
   * - 3
     - Rippling TSPC stages in the feedback path push about 230 ps/V against 40 ps/V on the reference
       side.
     - high
     - Feedback edge retimed by a CML flip-flop (``retime``) on the 1 GHz CML clock. Reference received
       by a CML pair with one VSS-referred bias. Both paths end in ``cml2cmos``.
     - Pending: supply-sine pushing benches of both paths.
   * - 4
     - The crossed ring admits 45, -45 and 135 degrees a core and an upper mode near twice the
       frequency, and a run that starts in one mode proves nothing about start-up.
     - high
     - Coil loss split between series and parallel resistance, so Q is ``coil_q`` from 3.5 to 4.5 GHz
       and falls near 8 GHz. Band code 15 is the largest capacitance. ``rot_det`` samples PH1 and PH2
       on PH0 (second review, case 3). The transistor run starts the ring from a current kick and
       ``elvox/measure.py`` judges mode and phase order from its waveforms.
     - Loop bench: ``tran_fout_ghz``, ``tran_order_ok``. Pending: ``startup`` row (phases bench) and
       the crossed-T3 fault.
   * - 5
     - The loss-of-lock flag fires during every band search and restarts it.
     - medium
     - Logic not built.
     - Pending: logic case with re-search enabled.
   * - 6
     - The phase-spacing budget is short by about 1 degree.
     - medium
     - Every phase buffer drives an identical ``div_drv`` whose load is a replica of the divider's
       clock input (``div_load``), and the seven phases that do not clock ``rot_det`` carry a copy of
       its clock input (``rot_load``). Buffer input pairs of 9.1 um2. Coil model takes a relative
       error ``dl`` for the mismatch run.
     - Pending: ``phases.spacing_err_deg`` over the mismatch run. The loop bench prints the spacings
       of its transistor run (``tran_spacing_deg``).
   * - 7
     - The monitor bench and the oscillator sweeps overrun CI.
     - high
     - The loop bench measures only what its runs need (tuning at the preset band in one transient, the
       feedback timing), and runs the settling and transistor runs in parallel.
     - Timed whole run recorded in ``runs/``: 28 minutes on 8 cores, the loop bench's three corners
       in parallel. Monitor parts pending.
   * - 8
     - The third pole's capacitor loads the second: 2 kohm with 2 pF costs 12 degrees of margin.
     - high
     - Superseded by finding 9, which sizes the filter for the measured varactor load.
     - Pending: loop model built from the filter's and the ring's measured values.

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
     - Filter impedance cut by three: Icp and C1 tripled, C2 plus C3 3.75 pF, R1 4.67 kohm, R3 2 kohm
       for about 4 ns with the load. The loop bench measures the cores' VTUNE load at each corner
       (``tune_vtune_load_pf``) and puts it in the settling run's oscillator.
     - Loop bench. Pending: the loop model's use of the measured load.
   * - 10
     - While locked, a frequency error under 1/64 (62 MHz) never gives a window count two off, so loss
       of lock is not flagged, and a small offset can still set lock.
     - high
     - Logic not built. Rule for it: keep a running feedback-minus-reference count while locked, not
       cleared between windows, and flag a move of two from its value at lock.
     - Pending (``loss_of_lock_drift``).
   * - 11
     - A start kick of either sign gives the same start, and PH2 alone accepts the -135 degree
       rotation, in which PH2 also reads low at PH0's edge.
     - high
     - ``rot_det`` samples PH1 and PH2, and ROT is high only when both are low, which only the +45
       degree rotation gives.
     - ``rot_det`` checked with synthetic phases in four rotations (``doc/chain_notes.md``). Pending:
       noise-level starts favouring the wrong rotations (``startup_noise_starts``).
   * - 12
     - The monitor scales from the zero to the 45-degree mean, which assumes a straight XOR
       characteristic. Real edges make it read deviations about 1.9 times too large.
     - high
     - Monitor not built. Rule for it: ``ph_mux`` also selects PHk with PH(k+2), and the scale runs from
       the zero to that 90-degree level. Skews of 5 degrees or more both ways.
     - Pending (``monitor_scale``).

Review of the first loop
------------------------

The first closed loop was read as a whole, its single blocks were simulated again at the corners and
at three crossings, and the revised plan for the logic, calibration, model and run time was read by
one more reviewer. Rows 13 to 24 are the faults of the first loop, rows 25 to 29 those of the revised
plan.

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
       with each primary's tap fed through 58 ohm. Core current 2.85 mA at tt, within -8.8 and
       +12.5 % at the corners (run E) and -5.0 % at ss, 1.14 V and -40 C.
     - Model bench ring step (``model.core_ma``) at every corner; the crossings recorded in
       ``runs/crossings.md``; pushing step.
   * - 14
     - The adaptive tail ran away at ff_cold: 5.7 mA a core, gate-drain 1.90 V and drain-source 1.72 V.
     - medium
     - C_F cut to 10 fF (3 % of the drain swing on the tail gate). The shared source node is kept
       because separate sources started in the 135 degree mode; its second harmonic is 76 mV against
       0.24 V before. Each primary's tap is fed through 58 ohm with 15 pF, which lowers the drains'
       common mode, and the bank's off nodes rest at 0.55 of VDD: 1.535 V at ff_cold band 0 (run E).
     - ``model.core_vmax_v`` held to 1.6 V by the project's own row ``core_stress`` at every corner.
   * - 15
     - With ICP fixed the loop bandwidth left its window at ss_hot (4.11 MHz) and ff_cold (2.30 MHz),
       and a chord from VMID to VMIDH misreads the lock point's Kvco.
     - high
     - Loop-gain calibration in the logic from a chord of hold levels on the lock point's side
       (VMIDL 0.42, VMID 0.55, VMIDH 0.65 V, unit currents into rppd, inside 0.35 to 0.75 V at every
       corner and crossing), the chord below VMID scaled by 49/64 to the upper chord's span,
       TARGET 820 to centre the bandwidth in its window, and a slope beyond the codes' reach
       flagged by GAIN_FAIL while the loop still closes at the end code. The calibrated bandwidth
       is 2.83 to 3.64 MHz at every corner and the cold start locks at every corner (run F).
       Kvco is still up to 34 % from flat (``signoff/pending``), so the chord's reading limits
       the margin.
     - ``model.bw_mhz`` and ``model.peaking_db`` after the logic's calibration in Icarus, for every
       band that reaches 4.0 GHz at every corner, with the uncalibrated figures beside them.
   * - 16
     - VVAR followed VDD by 0.69 V/V and the varactor string by 0.21 to 0.26.
     - high
     - VVAR from a PMOS follower on a filtered diode of one unit, the string as fractions of VVAR
       inside each core, VG2 on a PMOS diode of two units. On bias_ref alone VVAR moves 1.6 to 6 %
       and VG2 2.7 to 10.6 % of a ripple. The varactor is now a floating pair whose gate and
       channel both carry the drains' ripple, so the ring pushes 36 to 51 MHz/V (was 46 to 157),
       but its gate feeds tie VVAR to the drains. A 200 pF MOS capacitor now holds VVAR to 1.9 to
       2.5 % and 50 pF holds VG2 to 2.6 to 4.6 % (run E); VG2 misses 3 % at ss_hot.
     - Pushing step (``model.transfer_*``) and ``model.supply_jitter_ps``. The remaining excess is
       listed in ``signoff/pending``.
   * - 17
     - The first divider did not divide at band 15 at ss_hot without the bench's kick.
     - high
     - Cross-coupled pairs 1.75 times the data pairs, 1.5 kohm loads, 20 uA/um: both stages divide
       from rest without a kick down to 59 to 82 mV a side at the corners and 102 mV at the worst
       crossing.
     - Model bench divider step (``model.div_min_swing_mv``, ``model.div_margin``) at every corner;
       the ring and first divider from rest at band 15 at ss_hot, recorded in
       ``runs/ring_divider_start.md``.
   * - 18
     - The transistor run judged lock at the detector, whose sign the bench's set-up fixes.
     - high
     - The reference lags by the applied error, and ``loop.tran_sign_ok`` is 1 only when the phase
       error from FB_CK against REF_CK has shrunk to half or less by the tenth cycle. Every cycle's
       error is printed, the UP/DN balance only as a diagnostic.
     - Loop bench; known-answer tests in ``tests/test_loop.py`` (UP longer while the error grows
       must fail).
   * - 19
     - The settling run's oscillator took one slope from the ring-and-tree run, anchored at the wrong
       lock voltage, and nothing checked the window.
     - medium
     - The behavioural oscillator follows the measured tuning curve, shifted to pass through 4.0 GHz
       at the whole loop's trimmed lock voltage; the bench stops when that voltage leaves 0.30 to
       0.80 V.
     - Loop bench; a test of the curve lookup.
   * - 20
     - A decaying tank read as an oscillator.
     - medium
     - Frequency is measured only where the swing holds a least value and neither decays nor still
       grows.
     - ``tests/test_oscillator.py``: a decaying sine and a ring that stops halfway must fail.
   * - 21
     - C2 = 60 fF leaves the gate-side resonance near 6 GHz, and the resonant coupling was not shown.
     - medium
     - C2 swept at tt, ss_hot and ff_cold (frequency, mode from kicks of both signs and a burst at
       the gate-side resonance, V2/V1, a Leeson estimate of noise), recorded in
       ``runs/c2_sweep.md`` and the oscillator note. 60 fF started the doubled mode at ff_cold band
       0 and 30 fF held it there, so C2 is 15 fF (V2/V1 1.27 to 1.30).
     - The sweep (``make c2-sweep``, outside CI). The planted oversized-C2 or crossed-T3 fault waits
       for the phases bench's startup row (pending).
   * - 22
     - PH1 and PH2 carried rot_det's data inputs on top of a full rot_load.
     - medium
     - rot_det's data-input load (``rot_dload``) is copied on PH0 and PH3 to PH7, and rot_load on
       every phase but PH0.
     - Loop bench's transistor run prints every spacing (``tran_spacing_deg``); the phases bench's
       spacing rows are pending.
   * - 23
     - The bank's off switches were held at VSS and conducted under the swing at ff_cold.
     - medium
     - Each switch node is fed through its rppd from the inverted bit, with 60 kohm to VSS, so an off
       switch rests at 0.55 of VDD, which keeps its node's peak below 1.6 V as it swings with the
       drains.
     - Ring step at every corner (``model.core_vmax_v`` includes the bank switches).
   * - 24
     - Figures computed in the bench were untested, and the run time was heading past CI's.
     - medium
     - Every bench figure is computed in ``elvox/measure.py`` with known-answer tests; the loop
       bench's trim is folded into its pilot; CPU time a bench and corner is kept in ``runs/cpu.md``
       and generated from the whole run's logs by ``make cpu-table``. A deck whose inputs, down to
       every subcircuit it reaches, are unchanged reuses its stored result, so the filter fault
       reruns only the decks that contain the filter. The run is still over its budget
       (``signoff/pending``).
     - ``make test``; the timed whole run in ``runs/wall_time.md``.
   * - 25
     - A pump-step calibration measures the wrong quantity.
     - high
     - Calibration from a chord of hold levels made like VMID, counted over 8192 cycles a level after
       8.2 us of settling, ICP chosen so that (6 + ICP) times the count difference is nearest the
       target.
     - ``model.bw_mhz`` after calibration at every corner; logic cases across Kvco 0.88 to 1.12.
   * - 26
     - The calibration had no sound place in the sequence, and with no band reaching 4.0 GHz the
       sequencer waited for ever.
     - high
     - Search, then calibration with VCTRL held, then the loop closed, LOCK and arming. Every wait
       has a timeout ending with HOLD and a flag (BAND_FAIL, GAIN_FAIL, ROT_FAIL). A slope beyond
       the ICP codes' reach is flagged by GAIN_FAIL and the loop still closes at the end code,
       while a slope of zero or less stops with HOLD.
     - Logic cases: no band, calibration that can't succeed, drift with exactly one re-search and no
       loss during calibration.
   * - 27
     - The band search could not resolve a band step, and REF_CK could not count the divider.
     - high
     - Final comparison over 1024 cycles; FB_CK and Q4 counted by their own counters and crossed to
       REF_CK in Gray code.
     - Logic case sweeping the target across a band in tenths of a step at Kvco 0.88 and 1.12 times
       nominal. The flow's clock declarations are pending with the flow.
   * - 28
     - The monitor could not reach its resolution.
     - high
     - The logic's monitor search reads the zero and 90-degree codes and reports each pair against
       the mean. The monitor's cells are not built.
     - Logic case of the monitor search against known skews; ``monitor.err_deg`` pending.
   * - 29
     - The CPU budget was already spent.
     - high
     - CPU time measured a bench, run and corner in ``runs/cpu.md``.
     - Timed whole run in ``runs/wall_time.md``; the excess over 180 CPU-minutes is listed in
       ``signoff/pending``.
