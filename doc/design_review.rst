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
