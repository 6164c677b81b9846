# Loop bench

`elvox/blocks.py` is the bench named loop in `signoff/elvox.toml`, and signoff runs it once at each
corner. Its decks are the plain ngspice files `benches/loop_*.sp`. The runner in `elvox/decks.py`
copies each deck into the corner's folder, puts the corner's models, the listed cells and the
levels above after the title line, and replaces the `.param` defaults that the bench passes. Every
deck runs on one thread with trap integration and a fixed maximum step, writes its waveforms with
`wrdata` and reports its own CPU time (`rusage time`). Every figure comes from the waveforms
through `elvox/measure.py`. A failed simulation or a missing waveform ends the bench with an error,
so no row is printed from it.

## Runs

The runs follow one another, except that the two halves of the scan go together, and the settling
and transistor runs start together once the pilot is done. The bench therefore runs two ngspice
processes at most.

| Run | Deck | Circuit | Purpose | Printed |
|---|---|---|---|---|
| scan | loop_scan | bias_ref, vco_ring and ph_tree with the first div2_cml, 30 fF a side on every phase | All sixteen bands at VTUNE = 0.55 V, 2.5 ns each, largest capacitance first, in two runs of eight bands (15 to 8 and 7 to 0) side by side. The band nearest 4.0 GHz becomes the preset band, as the logic's nearest-band search would leave it | `scan_freq_ghz`, `scan_band` |
| tune | loop_tune | as scan, at the preset band | VTUNE held 6 ns at each of 0.30 to 0.80 V in 0.1 V steps, and 16 ns at 0.70 V. Gives the tuning curve, Kvco and the lock voltage at 4.0 GHz, and the four cores' load on the filter from the charge they take after the step to 0.70 V | `tune_band`, `tune_freq_ghz`, `tune_kvco_mhz_per_v`, `tune_vtune_lock_v`, `tune_vtune_load_pf`, `tune_c_fast_pf`, `tune_c_ch_pf`, `tune_r_ch_kohm` |
| pilot | loop_pilot | elvox_pll, VTUNE forced to the tuning's lock voltage, HOLD asserted | The whole loop's own frequency at that voltage, which moves the tuning curve and gives the trimmed lock voltage, then the feedback edge times and the reference path's delay | `pilot_fout_ghz`, `trim_vtune_v`, `pilot_ref_delay_ns`, `pilot_fb_edge_ns`, `pilot_short_periods`, `pilot_reset_release_ns`, `pilot_release_phase`, `pilot_fb_period_ns` |
| tran | loop_tran | elvox_pll, loop closed | The transistor run: every analog block on transistors for ten reference cycles, started in lock at the trimmed voltage with the reference lagging | `tran_count`, `tran_phase_error_ps`, `tran_error_ps`, `tran_updn_ps`, `tran_sign_ok`, `tran_fout_ghz`, `tran_order_ok`, `tran_spacing_deg`, `tran_rot_v`, `power_mw` |
| settle | loop_settle | bias_ref, ref_buf, two cml2cmos, pfd, cp and lpf on transistors, oscillator and dividers behavioural | The settling run: from the preset band, VCTRL held at VMID by HOLD, and a phase error, until lock | `settle_locked`, `settle_lock_time_us`, `settle_final_error_ps`, `settle_vtune_final_v` |

Each run also prints its CPU time as `RUN_cpu_s`, and both runs are compared with the loop model
(`step_err_pct`, settling run first).

The scan's short steps can read a band several steps away from the same band started from rest,
because a bank bit that turns on settles in 4 to 11 ns, longer than a scan step (at ss_hot the scan
read code 7 at 4.273 GHz and chose band 8, whose own tuning run reached only 3.977 GHz at 0.80 V).
While the tuned band's curve misses 4.0 GHz within 0.30 to 0.80 V, the next band on the side of
4.0 GHz is tuned, up to five bands, as the logic's final comparison with the neighbouring code would
do, and `tune_band` names the band used.

## Varactor channel load

Each core's floating-pair varactor takes its channel from VTUNE through 20 kohm, so the cores load
VTUNE with a small direct part C_fast and, behind R_ch (the eight feeds in parallel), the channel
nodes' C_ch. The varactors follow the channel nodes, not VTUNE. After the step from 0.60 to 0.70 V
the charge that the VTUNE source delivers is fitted over 16 ns, about four time constants, with

    Q(t) = dV (C_fast + C_ch (1 - exp(-t / (R_ch C_ch))))

counted from the middle of the 0.2 ns rise (`measure.channel_load`). The current still flowing
just before the step is the tail of the step to 0.60 V, so its remaining charge is removed with the
same time constant. `tune_vtune_load_pf` is C_fast + C_ch, the load at the loop's frequencies.

The frequency of each point is read 2.5 to 6 ns after its step, when the channel nodes still lag
VTUNE by about 30 to 40 mV. Each point is therefore placed at the channel nodes' mean voltage over its
window, computed from the VTUNE waveform with the fitted time constant
(`measure.channel_voltage`). The curve is then the static frequency against the channel voltage,
which is VTUNE in steady state. Placed at the step's VTUNE instead, the curve reads 5 to 12 MHz
low, by an amount that follows the local Kvco, so that the pilot's offset did not hold away from
the pilot's voltage.

## Pilot and trim

The whole loop runs a little away from the ring-and-tree tuning run at the same VTUNE, because the
divider, retime and rotation loads differ. The pilot runs it once at the tuning's lock voltage and
measures its frequency over the last 10 ns. The tuning curve is moved by that difference, and the
trimmed lock voltage is where the moved curve reaches 4.0 GHz. The same run gives the feedback edge
times and the delay from the reference source to REF_CK.

The TSPC divider leaves reset on DIV_RSTB. A release near a rising edge of its 1 GHz clock can make
the first Q8 edge late, and retime then samples it a cycle later, so the first divided period comes
out a cycle short. The bench therefore releases DIV_RSTB at a known point of the CML 1 GHz clock's
cycle. A request at 6.5 ns is sampled on the next falling crossing of CK1P less CK1N and released
250 ps later, in the middle of the TSPC clock's low half. The sampling flip-flop and its bridges
are XSPICE models in the testbench, outside the IP, where they stand in for the logic that drives
DIV_RSTB. `pilot_release_phase` gives the release
in cycles after that falling crossing, and `pilot_short_periods` counts divided periods before the
first full one (0 when the release works). The first full period is found by
`measure.first_full_period`.

## Transistor run

The ring starts from rest by a 70 fC current kick into one tank node, and its mode and rotation come
out of the waveforms. Each CML divider gets a 30 fC kick into one output once its clock runs,
because a symmetric latch pair can rest at its balance point in simulation. The kicks are
simulation aids and stay only as long as the dividers need them to start. VTUNE and VCTRL start at
the trimmed voltage and the detector's flip-flops start cleared, as they rest between edges in
lock. The reset is released as in the pilot. The run stops 1 ns after the tenth cycle's feedback
edge would come in lock.

The pilot ran at the tuning's lock voltage, so its feedback edge is stretched to the trimmed
frequency, counted from the ring's kick at 0.3 ns. The reference source rests at 0 V and steps to
the trough of its sine a quarter period before the first rising crossing, placed so that the first
REF_CK edge comes 150 ps after the first FB_CK edge. The reference lags, so the oscillator must
slow down, and any drift of the ring that speeds it up works against the correction.

The receiver's input coupling (20 kohm with 1 pF, a 20 ns time constant) is near its steady state
at the sine's trough, so REF_CK's period is even from the first edge. A sine started at a zero
crossing leaves an offset of about 1/(2 pi f tau), a sixteenth of its amplitude, on the coupling.
In the first version of the bench this made REF_CK's period fall from 8.020 to 8.000 ns over the
ten cycles at tt and added about 60 ps of lag. The pilot and the settling run start their
reference the same way.

| Figure | Definition |
|---|---|
| tran_phase_error_ps | Phase error at the first REF_CK rising edge, the nearest FB_CK rising edge less the REF_CK edge (negative when the reference lags) |
| tran_error_ps | Phase error at the REF_CK edge that ends each of the ten cycles |
| tran_sign_ok | 1 when the first error is negative, as applied, and the error after the tenth cycle is half of the first or less in magnitude (`measure.error_shrinks`) |
| tran_updn_ps | Time UP is high less time DN is high over the run, printed as a diagnostic only |
| tran_count | Rising zero crossings of PH0 between successive FB_CK rising edges, one value for each of the ten divided cycles |
| tran_fout_ghz | PH0's frequency over those cycles |
| tran_order_ok | 1 when every adjacent spacing lies within 10 degrees of +45 (PHk lags PH(k-1)) and the frequency is within 1 % of 32 times the reference |
| power_mw | Supply current over the ten divided cycles, integrated over ngspice's uneven steps and divided by their duration, times VDD, with the 30 fF loads and without the reference source |

The lock row is judged on the loop's own signals at the detector's inputs, not on the pump's
pulses. With UP and DN swapped at the pump, or VCTRL left open, the error grows or stays, and the
row fails.

## Settling run

The behavioural oscillator integrates its frequency error into a phase in divided cycles. Its
frequency against VTUNE is the tuning run's six points, each moved by the pilot's whole-loop
difference, so the curve passes through 4.0 GHz at the trimmed lock voltage. Between the points it
is linear, and beyond the end points it follows the end segments. VTUNE carries the tuning run's
C_fast, and R_ch and C_ch lead from it to a channel node, whose voltage sets the frequency as in
the cores. The feedback clock is a CML pair
of 0.2 V a side with edges of about 30 ps, driven through 500 ohm into the real cml2cmos of the
feedback path. The reference path,
detector, pump, filter and bias are the product's cells, with the pump at ICP code 4. HOLD holds
VCTRL at VMID for the first 40 ns, and the feedback edge starts 1 ns behind the reference. The run
lasts 240 reference cycles (1.92 us) at a 40 ps maximum step. Lock came after 121 cycles at tt, 92
at ff_cold and 148 at ss_hot, so 240 cycles leave room for the 40 held cycles and some 50 more.

The loop is judged locked when every REF_CK edge from some time on finds its FB_CK edge within
25 ps, for at least 40 reference cycles up to the end of the run. The bench fails when the trimmed
lock voltage or VTUNE at the end of the run lies outside 0.30 to 0.80 V.

## Comparison with the model

Both runs are compared with the loop model's plant (`elvox.model.phase_response`), stepped one
reference cycle at a time from the run's own state when the loop closes. That state is the phase
error at the first compared REF_CK edge, the filter nodes (C1's node, VCTRL and VTUNE) just
before the first pump pulse, the channel node's mean over the 0.5 ns before it (core 0's two
channel nodes in the transistor run, whose swing cancels in their mean), and the run's measured
REF_CK periods. Its oscillator is the moved
tuning curve of the tuning run, linear between the six points, so the frequency error at the start
and the change of Kvco over the run's VTUNE excursion are both included. The pump is the nominal
450 uA at code 4 with pulses as wide as the error, the filter is that of `cells/lpf.spice` (R1
4.67 kohm, C1 75 pF, C2 1.75 pF, R3 2.0 kohm, C3 0.1 pF) and the cores' load is the tuning run's
C_fast, R_ch and C_ch, with the frequency taken from the channel node.
The settling run is compared from the first REF_CK edge after HOLD falls, the transistor run from
its first edge.

`step_err_pct` is the largest difference between the model's and the run's error over the run's
cycles, in percent of the first error (`measure.step_error_pct`). It is printed twice, for the
settling run and then for the transistor run, and must be 20 % or less. A model with half or twice
the pump current or Kvco differs from the loop it was made from by more than 30 % on a 150 ps step
(`tests/test_model.py`). Against the runs of the third attempt at tt and ss_hot such a model
differs by 22 to 41 %, and least in the settling run at ss_hot with twice the pump current
(21.9 %).

The transistor run's ring is started from rest 9 ns before the first edge, and its frequency then
falls by about 2 MHz over the next 40 ns while the cores' AC-coupled varactor and tail bias nodes
(time constants of 6 to 80 ns) settle. The pilot shows the same fall with VTUNE forced (4.0162 GHz
at 9 ns to 4.0150 GHz at 25 ns at tt). The model does not contain this drift, which helps the
correction.

The first version gave the model only the first error, with the filter at rest and Kvco as the
slope of the curve's segment at the trimmed voltage. At tt that segment gives 213 MHz/V, while
the transistor run swings VTUNE down to 0.47 V, where the curve's segment gives 275 MHz/V, and the
settling run starts with VTUNE at VMID (0.55 V, about 8 MHz fast) and swings it up to 0.73 V, where
Kvco falls to 35 MHz/V. Together with the reference's settling these gave 14 to 44 % for the
settling run and 26 to 41 % for the transistor run. The waveforms of that version, replayed
through the new comparison, give 4.2 and 3.7 % at tt and 5.7 and 4.6 % at ff_cold, and the
transistor run's figure rises to 29 and 37 % when the model is given an even reference instead of
the measured one.

## Results

Figures of the runs at the three corners (`make loop CORNER=...`, schematic), made with the
three-section varactor that preceded the floating pair. The settling run has the oscillator and
dividers behavioural, and every other run is on transistors. These settling runs lasted 200
cycles; the length was then raised to 240 cycles, because only 51 cycles were held at ss_hot.

With the floating-pair varactor and 240 cycles, in the whole run C, step_err_pct is 5.4 and 19.5 %
at tt, 7.8 and 30.3 % at ss_hot and 7.3 and 13.4 % at ff_cold, so the transistor run at ss_hot
misses the 20 %. There the error first grows from -173.8 to -183.5 ps and has shrunk only to
-75.1 ps after ten cycles. The third attempt (below) meets the row at tt and ss_hot. The other run C
figures are in the README.

| Figure | Run | tt | ff_cold | ss_hot |
|---|---|---|---|---|
| Preset band (nearest 4.0 GHz at 0.55 V), band tuned | scan, tune | 8, 8 | 11, 11 | 6, 6 |
| Kvco at the tuning's lock voltage (MHz/V) | tune | 224 | 216 | 207 |
| Lock voltage of the tuning run (V) | tune | 0.517 | 0.583 | 0.562 |
| Cores' load on VTUNE (pF) | tune | 0.72 | 0.72 | 0.70 |
| Whole-loop frequency at that voltage (GHz) | pilot | 4.0152 | 4.0152 | 4.0123 |
| Trimmed lock voltage (V) | pilot | 0.460 | 0.513 | 0.503 |
| Reset release after the 1 GHz clock's falling crossing (cycles) | pilot | 0.285 | 0.283 | 0.279 |
| Divided periods before the first full one | pilot | 0 | 0 | 0 |
| Locked, lock time (us) | settle | 1, 0.970 | 1, 0.738 | 1, 1.186 |
| Static phase offset at the end (ps) | settle | 10.2 | 9.7 | -5.4 |
| VTUNE at the end (V) | settle | 0.460 | 0.513 | 0.502 |
| step_err_pct against the model (%) | settle | 3.88 | 6.36 | 5.58 |
| Phase error at the first edge (ps) | tran | -150.7 | -159.4 | -151.9 |
| Phase error after each of the ten cycles (ps) | tran | -154.3, -140.0, -119.8, -96.6, -73.9, -53.8, -36.5, -21.3, -7.6, 4.6 | -158.7, -147.7, -131.7, -114.7, -98.7, -83.1, -67.6, -53.0, -40.1, -28.4 | -159.0, -149.8, -132.6, -110.9, -87.4, -65.0, -45.4, -29.5, -17.0, -6.9 |
| Error after ten cycles over the first, tran_sign_ok | tran | 0.03, 1 | 0.18, 1 | 0.05, 1 |
| UP less DN high time (ps) | tran | -877 | -1114 | -985 |
| Cycles of PH0 in each divided cycle | tran | 32 in all ten | 32 in all ten | 32 in all ten |
| Output frequency (GHz) | tran | 3.9921 | 3.9936 | 3.9921 |
| Adjacent spacings (degrees), tran_order_ok | tran | 44.87 to 45.14, 1 | 44.85 to 45.15, 1 | 44.87 to 45.14, 1 |
| Supply power (mW) | tran | 32.3 | 37.1 | 28.1 |
| step_err_pct against the model (%) | tran | 15.17 | 4.47 | 11.04 |

With the three-section varactor the model agreement row (20 %) was met at every corner in this second attempt. The transistor run's
figure is the larger at tt and ss_hot because of the ring's start-up drift described above. The
REF_CK periods of the transistor run lie within 2.4 ps of 8.000 ns from the first edge at every
corner.

The CPU time of each run is kept in `runs/cpu.md`.

## Third attempt

Run C missed the model agreement row at ss_hot in the transistor run (30.3 %) after two attempts
(the reference started at its trough, and the model stepped from the run's own state). The third
attempt gives the plant the floating pair's channel node. The loop model gained the node behind
R_ch, with the frequency taken from it (Loop model, "Filter"). The tuning run fits C_fast, R_ch and C_ch
to a 16 ns charge record and places its points at the channel voltage, and the settling run's
behavioural oscillator carries the same load and follows the same node.

Replayed through the new comparison, run C's waveforms give 7.0 % for the transistor run at ss_hot
and 6.6 % at tt (their settling runs still had the lumped load, so their figures do not apply).
The new loop bench was then run at ss_hot and tt (`make loop CORNER=...`, schematic). It was
not run at ff_cold, where run C met the row with 7.3 and 13.4 %.

| Figure | tt | ss_hot |
|---|---|---|
| Band tuned, lock voltage of the tuning run (V) | 9, 0.658 | 7, 0.698 |
| C_fast, C_ch (pF), R_ch (kohm) | 0.024, 1.271, 2.471 | 0.024, 1.347, 2.747 |
| Channel lag behind VTUNE where the points are read (mV) | 28 to 33 | 34 to 42 |
| Whole-loop frequency at the lock voltage (GHz), trimmed lock voltage (V) | 4.01295, 0.604 | 4.01227, 0.638 |
| Locked, lock time (us), final error (ps) | 1, 0.266, 11.1 | 1, 0.394, 12.0 |
| Transistor run errors, first and after ten cycles (ps) | -158.5, -33.3 | -161.3, -21.6 |
| Channel node less VTUNE at the transistor run's first edge (mV) | 2.8 | 1.9 |
| step_err_pct, settling and transistor run (%) | 5.99, 6.21 | 8.78, 5.43 |

The row is met at both corners. Most of the gain comes from the tuning curve. Its points, placed at
the step's VTUNE, read the frequency 5 to 12 MHz low by an amount that follows the local Kvco, so
the pilot's offset, taken at the lock voltage of the tuning run, left the curve about 5 MHz slow
at the transistor run's voltages. With the points at the channel voltage and the whole load
lumped on VTUNE the transistor run gives 8.5 % at ss_hot and 9.5 % at tt, and the channel node
brings these to 5.4 and 6.2 %.


The whole run G, on the core with fed primary taps and the held VVAR, gives step_err_pct of 6.11 and
6.04 % at tt, 6.73 and 5.83 % at ss_hot and 6.33 and 10.55 % at ff_cold (settling and transistor
run, schematic), so the row is met at every corner.
