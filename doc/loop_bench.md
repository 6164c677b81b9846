# Loop bench

`elvox/blocks.py` is the bench named loop in `signoff/elvox.toml`, and signoff runs it once at each
corner. Its decks are the plain ngspice files `benches/loop_*.sp`, with `benches/lpf.sp` for the
filter. The runner in `elvox/decks.py` copies each deck into the corner's folder, puts the corner's
models, the listed cells and the levels above after the title line, and replaces the `.param`
defaults that the bench passes. Every deck runs on one thread with trap integration and a fixed
maximum step, writes its waveforms with `wrdata` and reports its own CPU time and accepted time
points (`rusage time accept`).
Every deck is simulated in the run that prints its figures, and no result is kept between runs.
Every figure comes from the waveforms through `elvox/measure.py`. A failed simulation or a missing
waveform ends the bench with an error, so no row is printed from it.

## Runs

The runs follow one another until the filter and pump have been simulated. The two transistor runs
and the settling run then go to a pool of two, so the bench runs two ngspice processes at most.
Under signoff each bench is given one core (`decks.workers`), and the three runs follow one
another.

| Run | Deck | Circuit | Purpose | Printed |
|---|---|---|---|---|
| search | loop_band | bias_ref, vco_ring and ph_tree with the first div2_cml, 30 fF a side on every phase | The band, by the logic's binary search at VTUNE = 0.55 V, one run from rest for each code read | `search_freq_ghz`, `search_band` |
| tune | loop_tune | as search, at the chosen band | VTUNE held 6 ns at each of 0.30 to 0.80 V in 0.1 V steps, and 16 ns at 0.70 V. Gives the tuning curve, Kvco and the lock voltage at 4.0 GHz, and the four cores' load on the filter from the charge they take after the step to 0.70 V | `tune_band`, `tune_freq_ghz`, `tune_kvco_mhz_per_v`, `tune_vtune_lock_v`, `tune_vtune_load_pf`, `tune_c_fast_pf`, `tune_c_ch_pf`, `tune_r_ch_kohm` |
| pilot | loop_pilot | elvox_pll, VTUNE forced to the tuning's lock voltage, HOLD asserted | The whole loop's own frequency at that voltage, which moves the tuning curve and gives the trimmed lock voltage, then the first feedback edge and the reference path's delay | `pilot_fout_ghz`, `pilot_offset_mhz`, `trim_vtune_v`, `pilot_ref_delay_ns`, `pilot_fb_edge_ns`, `pilot_first_cycles`, `pilot_reset_release_ns`, `pilot_release_phase`, `pilot_fb_period_ns` |
| blocks | lpf, loop_pump | lpf alone; bias_ref, pfd and cp with VCTRL forced | The filter's values (.ac) at the trimmed lock voltage, the hold levels, the ICP code of the logic's calibration and the pump's charge a cycle at that code, for the runs and the loop model | `pump_vmidl_v`, `pump_vmid_v`, `pump_vmidh_v`, `pump_icp_code4_ua`, `cal_band_step_mhz`, `icp_code`, `pump_charge_fc`, `pump_offset_fc`, `model_icp_ua`, `model_r1_kohm`, `model_c1_pf`, `model_c2_pf`, `model_r3_kohm`, `model_c3_pf` |
| tran | loop_tran, twice | elvox_pll, loop closed | The transistor pair: every analog block on transistors, three reference cycles in lock at zero error, then a reference phase step of +150 ps in one run and -150 ps in the other and ten cycles more | `tran_lead_error_ps`, `tran_lead_fout_ghz`, `tran_lead_vchannel_v`, `tran_lead_vreg_v`, `tran_anchor_offset_mhz`, `tran_phase_error_ps`, `tran_error_ps`, `tran_drift_ps`, `tran_vtune_mv`, `tran_sign_ok`, `tran_count`, `tran_fout_ghz`, `tran_order_ok`, `tran_updn_ps`, `tran_vreg_v`, `tran_rot_v`, `power_mw`, `tran_spacing_deg` |
| settle | loop_settle | bias_ref, ref_buf, two cml2cmos, pfd, cp and lpf on transistors, oscillator and dividers behavioural | The settling run: from the chosen band, VCTRL held at VMID by HOLD, and a phase error, until lock | `settle_locked`, `settle_lock_time_us`, `settle_held_cycles`, `settle_final_error_ps`, `settle_vtune_final_v` |

Each step also prints its CPU time as `STEP_cpu_s` (`tran_cpu_s` is the pair's sum). The settling
run and the pair are then compared with the loop model (`step_err_pct` and `gain_ratio`, settling
run first).

## Step setting

The search, tuning, pilot and transistor runs all use `tran 5p` with a 5 ps maximum step and
ngspice's default trtol of 7. The pilot and transistor decks hold XSPICE devices (the reset
release below), which make ngspice cut trtol to 1 for the whole circuit, so both set `xtrtol=7`.
The trapezoidal rule reads a 4 GHz oscillator low by about (omega h)^2/12, so runs whose
frequencies are compared must step alike. `pilot_offset_mhz` is the pilot's frequency less 4.0 GHz,
which is the tuning curve's frequency at the voltage the pilot is forced to, so it shows the
difference between the whole loop and the ring with its phase tree.

## Band search

The search follows the control logic. From code 8 down to code 1, each bit is set and kept while
the code runs at 4.0 GHz or faster at VTUNE = 0.55 V (higher codes are slower). The result is then
compared with its neighbour across 4.0 GHz, which the search has already read, and the nearer one
is kept (`measure.band_search`). Four runs are needed, and a fifth (code 0) only when every code
is slower than 4.0 GHz.

Each code is read in its own run from rest, with the band code applied before the operating point.
A bank bit that turns on in a running ring takes tens of ns to settle, because its off nodes slew
from 0.55 of VDD through the bank's bias resistors, so a code changed within one run would be read
too early. The ring is kicked at 0.3 ns and the frequency is read from 4.5 to 6.5 ns.

The search reads at one voltage over a short window, so its band can still miss 4.0 GHz within
0.30 to 0.80 V. While the tuned band's curve misses 4.0 GHz, the next band on the side of 4.0 GHz
is tuned, up to five bands, as the logic's final comparison with the neighbouring code would do,
and `tune_band` names the band used.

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
VTUNE by about 30 to 40 mV. Each point is therefore placed at the channel nodes' mean voltage over
its window, computed from the VTUNE waveform with the fitted time constant
(`measure.channel_voltage`). The curve is then the static frequency against the channel voltage,
which is VTUNE in steady state. Placed at the step's VTUNE, the curve would read 5 to 12 MHz low,
by an amount that follows the local Kvco.

## Pilot and trim

The whole loop runs a little away from the ring-and-tree tuning run at the same VTUNE, because the
divider, retime and rotation loads differ. The pilot runs it at the tuning's lock voltage for one
divided period after the dividers leave reset and measures its frequency over the last 10 ns. The
tuning curve is moved by that difference, and the trimmed lock voltage is where the moved curve
reaches 4.0 GHz. The same run gives the first feedback edge and the delay from the reference
source to REF_CK.

The TSPC divider leaves reset on DIV_RSTB. A release near a rising edge of its 1 GHz clock can make
the first Q8 edge late, and retime then samples it a cycle later, so the first divided period comes
out a cycle short. The bench therefore releases DIV_RSTB at a known point of the CML 1 GHz clock's
cycle. A request at 6.5 ns is sampled on the next falling crossing of CK1P less CK1N and released
250 ps later, in the middle of the TSPC clock's low half. The sampling flip-flop and its bridges
are XSPICE models in the testbench, outside the IP, where they stand in for the logic that drives
DIV_RSTB. `pilot_release_phase` gives the release in cycles after that falling crossing.
`pilot_first_cycles` counts PH0's cycles in the first divided period, and the bench stops with an
error unless it is 32, because the transistor run's reference is placed from that edge.

The pair's lead-in takes over the pilot's frequency for the transistor runs' model, which is
anchored at the lead-in itself (see below), but not its timing. Both runs must close the loop at
zero error, so their first REF_CK edge has to be placed on the first FB_CK edge before either run
starts. That edge comes from the whole chip's start (the ring's kick, the dividers' kicks and
release and the path through retime), and the reference path's delay from ref_buf and cml2cmos at
the corner, and no lighter deck has both. VTUNE must also start at the trimmed voltage, or the
lead-in runs a few MHz off lock. The pilot is therefore kept, and the settling run still takes its
moved curve.

## Transistor pair

The ring starts from rest by a 70 fC current kick into one tank node, and its mode and rotation come
out of the waveforms. Each CML divider gets a 30 fC kick into one output once its clock runs,
because a symmetric latch pair can rest at its balance point in simulation. The kicks are
simulation aids and stay only as long as the dividers need them to start. VTUNE and VCTRL start at
the trimmed voltage and the detector's flip-flops start cleared, as they rest between edges in
lock. The reset is released as in the pilot.

The pilot ran at the tuning's lock voltage, so its feedback edge is stretched to the trimmed
frequency, counted from the ring's kick. The reference source rests at 0 V and steps to the trough
of its sine a quarter period before the first rising crossing, placed so that the first REF_CK
edge comes on the first FB_CK edge. The loop is closed at zero error for a lead-in of three
reference cycles. The generator then advances the reference's phase by 150 ps in one run (plus)
and retards it by 150 ps in the other (minus), and each run stops 1 ns after the thirteenth cycle's
feedback edge would come in lock.

The step is made in the generator, a B source outside the IP behind the same 50 ohm and 1 pF of
pad. The sine's advance ramps linearly from the peak before the fourth rising crossing to the
stepped sine's next trough. The waveform and its slope stay continuous there, no rising crossing
falls inside the ramp, and the ramp is centred on a falling crossing, so it leaves no offset on
the receiver's 20 ns input coupling. In a deck of bias_ref, ref_buf and cml2cmos alone at tt the
first stepped REF_CK edge moved by 149.4 ps and the tenth by 149.98 ps, where the same step made
at once at the trough moved them by 141.7 and 149.6 ps. The two decks
differ in the step's sign alone, with the same start, parameters and time step settings, and
ngspice is deterministic, so the runs are one run up to the ramp. The bench stops with an error
when their lead-in errors or reference edges differ by more than 0.1 ps.

The ring's start draws the regulated rail down by about 20 mV, which vreg brings back over tens of
ns, the start moves VTUNE by about 10 mV before the first pump pulse, and the cores' AC-coupled
bias nodes (time constants of 6 to 80 ns) settle. The ring's frequency therefore drifts through
the judged cycles. A drift of a few MHz can carry a single run's error to half by the tenth cycle
with a loop at 0.4 of the model's gain, and a lead-in alone does not cure that, because R1 C1 is
about 44 cycles. Both runs carry the same drift, so half their difference is the loop's response
to the step alone, and half their sum is the drift with the pump's asymmetry
(`measure.paired_errors`). A loop that was linear about its trajectory would give exactly that
split, and the model test below shows the difference unchanged by a drift of 1.8 MHz of either
sign.

The rows are judged on the half difference over the ten cycles after the step, and on each run's
own ring over those cycles. Each run writes VREG and the eight varactor channel nodes with the
other signals.

| Figure | Definition |
|---|---|
| tran_lead_error_ps | Phase error at each of the three lead-in REF_CK edges, the nearest FB_CK rising edge less the REF_CK edge (positive when the reference leads), common to both runs |
| tran_lead_fout_ghz, tran_lead_vchannel_v, tran_lead_vreg_v | PH0's frequency, the eight channel nodes' mean and VREG's mean over the lead-in, from its first to its fourth REF_CK edge |
| tran_anchor_offset_mhz | The shift that moves the tuning curve through the lead-in's frequency at its channel voltage |
| tran_phase_error_ps | Half the difference of the two runs' errors at the first stepped REF_CK edge |
| tran_error_ps | Half the difference at the REF_CK edge that ends each of the ten cycles after the step |
| tran_drift_ps | Half the sum at the first stepped edge and at each of the ten, printed only |
| tran_vtune_mv | Half the difference of the runs' VTUNE change, each run's mean over its last reference cycle less its mean over the 2 ns before the first pump pulse after the step, which the runs share |
| tran_sign_ok | 1 when the first half difference is positive, the half difference after the tenth cycle is half of the first or less in magnitude, and `tran_vtune_mv` is positive (`measure.loop_corrects`) |
| tran_count | Rising zero crossings of PH0 between successive FB_CK rising edges, ten cycles a run, plus run first |
| tran_fout_ghz | PH0's frequency over those cycles, one value a run |
| tran_order_ok | 1 when every adjacent spacing lies within 10 degrees of +45 (PHk lags PH(k-1)) at the first stepped feedback edge and the frequency is within 1 % of 32 times the reference, one value a run |
| tran_updn_ps | Time UP is high less time DN is high from the first stepped feedback edge on, a diagnostic |
| tran_vreg_v | VREG's mean over the ten cycles, one value a run |
| tran_rot_v | ROT's least value over the last cycle, one value a run |
| power_mw | Supply current over the ten cycles, integrated over ngspice's uneven steps and divided by their duration, times VDD, with the 30 fF loads and without the reference source, one value a run |
| tran_spacing_deg | The eight adjacent phase spacings at the first stepped feedback edge, plus run first |

The lock row is judged on the loop's own signals, the phase errors at the detector's inputs and
VTUNE, not on the pump's pulses. With UP and DN swapped at the pump, or VCTRL left open, the half
difference grows or stays and VTUNE falls or stays, and the row fails. Runs passed in the wrong
order give a negative first half difference and fail as well.

## Settling run

The behavioural oscillator integrates its frequency error into a phase in divided cycles. Its
frequency against VTUNE is the tuning run's six points, each moved by the pilot's whole-loop
difference, so the curve passes through 4.0 GHz at the trimmed lock voltage. Between the points it
is linear, and beyond the end points it follows the end segments. VTUNE carries the tuning run's
C_fast, and R_ch and C_ch lead from it to a channel node, whose voltage sets the frequency as in
the cores. The feedback clock is a CML pair of 0.2 V a side with edges of about 30 ps, driven
through 500 ohm into the real cml2cmos of the feedback path. The reference path, detector, pump,
filter and bias are the product's cells, with the pump at the calibrated code. HOLD holds VCTRL
at VMID for the first 40 ns, and the feedback edge starts 1 ns behind the reference. The run lasts 170
reference cycles (1.36 us) at a 40 ps maximum step. The time to lock follows the distance from
VMID to the trimmed lock voltage, which the band search leaves at up to about half a band step.
At ICP code 4, lock came after 33 cycles at tt (about 0.045 V from VMID) and 100 cycles at
ff_cold (about 0.13 V), which set the 170 cycles. At the calibrated code 5, ff_cold locked after
62 cycles and held 108.

The loop is judged locked when every REF_CK edge from some time on finds its FB_CK edge within
25 ps, for at least 40 reference cycles up to the end of the run (`settle_held_cycles` counts
them). The bench fails when the trimmed lock voltage or VTUNE at the end of the run lies outside
0.30 to 0.80 V.

## Pump and ICP code

The product runs its loop at the ICP code that its calibration picks, so both closed-loop runs do
the same. The code comes from the control logic itself (`logic.calibrate`, the RTL in Icarus),
run on the loop's own tuning curve (the tuning run moved by the pilot's offset) with the hold
levels VMIDL, VMID and VMIDH that bias_ref gives in the pump runs at the corner. With the band
overridden, the sequence still counts bands 0 and 15 in its ring check before it reaches the
chosen band. The loop bench tunes one band only, so the others are given its curve moved by the
search's mean frequency step per code (`cal_band_step_mhz`), which only that check reads. A code
left by GAIN_FAIL is used as the product would use it. `icp_code` is printed.

The pump is measured as it works in the loop. The product's pfd drives the cp, both with
bias_ref, and VCTRL is held by a source at the trimmed lock voltage. REF_CK and FB_CK are kit
inverters driven through 200 ohm at 125 MHz, with FB_CK rising -150, -50, +50 and +150 ps after
REF_CK, one run of three reference cycles for each skew at a 20 ps maximum step. The charge into
VCTRL is integrated over each cycle, from half a period before its edge to half a period after
(`measure.cycle_charges`), and the last two cycles of each run are kept. The effective current
`model_icp_ua` is the slope of charge against skew (`measure.pump_gain`), and the intercept
`pump_offset_fc` is the charge of a cycle at zero skew. The fit fails when the slope is not
positive, or when the kept cycles of a run differ, or the means leave the line, by more than 5 %
of the largest charge that the slope gives over the skews. The pump runs at code 4 first, for the
hold levels and `pump_icp_code4_ua`, and again at the calibrated code when that differs.

## Comparison with the model

Both the settling run and the pair are compared with the loop model's plant
(`elvox.model.phase_response`), stepped one reference cycle at a time from the run's own state.
That state is the phase error at the first compared REF_CK edge, the filter nodes (C1's node,
VCTRL and VTUNE) just before the first pump pulse, the channel node's mean over the 0.5 ns before
it, and the run's measured REF_CK periods. The settling run is compared from the first REF_CK edge
after HOLD falls.

The pair is compared from the first stepped edge with the model's own pair
(`model.paired_response`): the model runs from the filter's state at the earlier of the two runs'
first pump pulses after the step (the plus run's REF_CK edge), once with each run's first error and
reference periods, and half the difference of its two responses is set against the runs' half
difference. The channel node there is the eight channel nodes' mean, whose swing cancels. The
model's tuning curve for the pair is the tuning run's curve moved through the lead-in's own
frequency at the lead-in's channel voltage, where the run is in lock, and its Kvco is the curve's
slope there.

The model is built from the corner's own blocks, never from typed values:

| Model term | Source |
|---|---|
| Oscillator | The tuning run's curve, linear between the six points, moved by the pilot's offset for the settling run and through the lead-in's frequency at its channel voltage for the pair, so the frequency error at the start and the change of Kvco over the run's excursion are both included |
| Cores' load | The tuning run's C_fast, R_ch and C_ch, with the frequency taken from the channel node |
| Filter | R1, C1, C2, R3 and C3 from the lpf deck's .ac at the trimmed lock voltage (`measure.filter_values`) |
| Pump | The effective current at the calibrated code, the slope of the pump's charge a cycle against skew in pulse mode (see below), with pulses as wide as the error, and the charge at zero skew (`pump_offset_fc`) at each reference edge |

`step_err_pct` is the largest difference between the model's and the run's error over the run's
cycles, in percent of the first error (`measure.step_error_pct`), for the pair on the half
differences. It is printed for the settling run and then for the pair, and must be 20 % or less.

A step error of 20 % lets the loop gain be about 30 % off, so the gain is also fitted.
`gain_ratio` is the factor on the model's pump current (a scale on Icp R1 Kvco) whose response
fits the run's errors best in least squares over the same cycles (`elvox.model.gain_ratio`, and
`paired_gain_ratio` on the half difference for the pair). The
factor is searched from 0.25 to 4. A best fit at either end of that range, or one that leaves an
rms residual above a fifth of the first error, ends the bench with an error, because such a
record is not the loop's step response. The project holds `gain_ratio` within 0.85 to 1.15 at every
corner, for the settling run and then the pair.

In the model test of the pair (`tests/test_loop.py`) the ring runs 1.8 MHz away from the anchored
curve, of either sign, in a loop whose model halves the step by the fourth cycle. At 0.4 of the
model's gain one run alone halves its error by the tenth cycle with the drift that helps (0.44 of
the step), while the half difference reads 0.65, as without drift, and fails the row, the
agreement (39 %) and the ratio (0.40). At the model's gain the pair passes with a ratio of 1.00,
and the half difference moves by less than 0.05 ps with the drift.

## Results

Figures of the loop bench (`make loop CORNER=...`, schematic), one corner at a time. The settling
run has the oscillator and dividers behavioural, and every other run is on transistors. F1 (tt) ran
at commit c7ea635, F2 (ss_hot) and F3 (ff_cold) at be35c68, which adds only the detector's cleared
start to the pilot deck. All three have the detector whose shortest pulse is about 230 ps and the
pump's charge at zero skew in the model. The CPU time of each deck, with its accepted time points,
is kept in `runs/loop_cpu.md`.

| Figure | Run | tt (F1) | ss_hot (F2) | ff_cold (F3) |
|---|---|---|---|---|
| Band chosen by the search, band tuned | search, tune | 8, 8 | 7, 7 | 11, 11 |
| Lock voltage of the tuning run (V), Kvco there (MHz/V) | tune | 0.5093, 208.9 | 0.6704, 179.0 | 0.5836, 171.3 |
| Pilot's offset from the tuning curve (MHz), trimmed lock voltage (V) | pilot | 5.05, 0.4852 | 5.29, 0.6435 | 2.80, 0.5678 |
| ICP code, pump at that code (uA), charge at zero skew (fC) | blocks | 4, 453.1, 1.13 | 3, 429.1, 6.46 | 6, 569.8, -0.72 |
| Locked, lock time (us), held cycles, final error (ps) | settle | 1, 1.042, 40, -15.5 | 1, 0.506, 107, -9.5 | 1, 0.674, 86, -2.6 |
| Lead-in errors (ps) | tran | 3.6, -3.3, -6.3 | -4.1, -8.8, -10.4 | -2.3, -6.4, -10.8 |
| Lead-in frequency (GHz), channel voltage (V), VREG (V) | tran | 4.00178, 0.4923, 0.8319 | 4.00084, 0.6460, 0.8352 | 4.00251, 0.5747, 0.8304 |
| Anchor's shift of the tuning curve (MHz) | tran | 5.35 | 5.61 | 4.04 |
| Half difference at the step and after ten cycles (ps) | tran | 149.45, 47.87 | 149.64, 49.96 | 149.16, 51.11 |
| Half sum at the step and after ten cycles (ps) | tran | -9.9, -33.9 | -12.2, -25.4 | -17.0, -74.3 |
| tran_vtune_mv, tran_sign_ok | tran | 23.5, 1 | 25.7, 1 | 26.3, 1 |
| tran_count, tran_order_ok, tran_rot_v | tran | 32 (all 20), 1 and 1, 1.199 | 32 (all 20), 1 and 1, 1.139 | 32 (all 20), 1 and 1, 1.259 |
| tran_fout_ghz, plus and minus run | tran | 4.00640, 3.99613 | 4.00576, 3.99570 | 4.00792, 3.99796 |
| VREG over the ten cycles (V), power_mw, plus and minus run | tran | 0.8428, 35.45 and 35.41 | 0.8436, 30.61 and 30.58 | 0.8427, 40.50 and 40.47 |
| step_err_pct, settling run and pair (%) | both | 2.24, 3.24 | 7.40, 3.67 | 6.89, 6.68 |
| gain_ratio, settling run and pair | both | 0.966, 0.928 | 0.922, 0.914 | 0.901, 0.861 |
| CPU-minutes: search, tune, pilot, blocks, settle, pair; sum | all | 1.0, 1.7, 1.9, 0.5, 4.8, 20.2; 30.1 | 0.8, 1.7, 1.4, 1.1, 4.4, 20.0; 29.4 | 1.1, (57.1), 2.8, 1.4, 5.1, 31.5; 44.4 with P3's tune |

The lead-in is in lock within 2.5 MHz (its errors move by 2 to 7 ps a cycle as the rail
recovers), and the anchor's shift agrees with the pilot's offset within 0.3 MHz at tt and ss_hot
and 1.2 MHz at ff_cold. In every pair the two decks agree exactly before the step. The half sum,
the drift with the pump's asymmetry, moves by 24.0, 13.2 and 57.3 ps over the ten cycles, at
ff_cold more than half of the half difference's own fall of 98 ps, and none of it reaches the
judged figures.

ngspice's analysis time follows the machine's load, as its accepted time points do not. F3's
tuning deck was held stopped for about 55 minutes while a whole signoff run had the machine, and its
figure (in parentheses) is not its cost: it accepted 12451 time points, as in P3, where it took
148.5 s. F3's pair took 1891 s for 57509 points, where P3's took 1410 s for the same count.

P1 (tt), P2 (ss_hot) and P3 (ff_cold) ran at commit 4fbcd7b, with the earlier detector (pulses of
about 540 ps) and no pump offset in the model. There the pair's half difference fell from 149.45,
149.64 and 149.16 ps to 49.32, 54.41 and 52.33 ps (tran_sign_ok 1 at each), with step_err_pct 3.53,
2.71 and 6.90 % and gain_ratio 0.935, 0.968 and 0.865, while the settling run read 4.57, 7.95 and
8.47 % and 0.964, 0.849 and 0.880. The single transistor run of run J had read 1.236, 1.113 and
1.619 at the same corners. With the pump's offset in the model the same settling records fit
0.944, 0.874 and 0.882. In F2 the offset has the other sign with the new detector, and the fit
without it would read 0.968 instead of 0.922.

The pump's charge a cycle in the pair, taken from the filter's stored charge (C1, C2, C3 and the
cores' load at the nodes just before each pulse), rings from cycle to cycle after the step: on the
half difference between 0.75 and 1.14 of the held pulse-mode current at tt (P1) and between 0.79
and 1.06 at ff_cold (P3), with means near the fitted ratios. VCTRL jumps by Icp times the pulse
over C2 (about 53 mV in a 150 ps pulse at ff_cold, code 6), and the pump's replica amplifier and
dump follower lag it.

The earlier runs L1 to L4 (commits 44a36a4 to fff9642) had one transistor run started with the
reference leading by 150 ps. At ff_cold (L3, commit 324f006) the settling run's ratio came out at
0.827.

In pulse mode the pump's effective current is within 1.2 % of its DC value (471.0 against
476.6 uA at ff_cold, and 449.8 against 451.7 uA at tt in a pump run of this bench's deck alone),
so the model's pump was not the cause of the low ratio. The settling run's deficit lies in its
large-signal part. Fitted from later edges of L3's own record, the ratio is 0.812 from cycle 10
(969 ps), 0.833 from cycle 20 (624 ps), 0.847 from cycle 30 (357 ps) and 0.958 from cycle 40
(181 ps). A copy of L3's settling deck, cut to 330 ns and with a 0 V source between the pump and
VCTRL, shows the cause. The pump's own charge a cycle in the first 35 cycles after release is
0.61 to 1.19 of 517.5 uA times the net UP time, ringing over about six cycles at first and then
settling at 0.79 to 0.85 for pulses of 280 to 680 ps, while VCTRL rises by 0.1 to 0.35 V during
each pulse (C2 takes the pulse, about 0.33 V/ns). With VCTRL held by a source, pulses as wide give
0.97 to 0.99 of that current (-500, +500 and +1000 ps at the lock voltage), and held at 0.80, 0.90
and 1.00 V the charge at +150 ps is 76.1, 73.9 and 61.5 fC. The pump therefore loses current when
its output moves fast and far during a pulse, which a measurement with VCTRL held cannot show and
the model, with one current for every pulse, does not follow. The same copy of P2's settling deck at ss_hot gives 0.50
to 1.05 of 394 uA times the net UP time over the first 35 cycles, ringing with a period of about
nine cycles, while VCTRL overshoots to 0.776 V against a lock voltage of 0.644 V. There the dump
follower's node lags VCTRL by up to 134 mV and the replica node leads it by up to 96 mV.
