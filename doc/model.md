# Loop model

The loop model in `elvox/model.py` is the charge-pump loop sampled at the 125 MHz reference. The
detector's error at each reference edge puts a charge into the filter, the filter's state equations
are advanced exactly over one reference period, and the feedback edge moves by the divided integral
of the oscillator's frequency. The same equations give the loop's transfer functions, its phase-step
response and the plant that the logic's testbench closes around. The model bench's last step,
`loopmodel` in `elvox/model_step.py`, feeds it with the block benches' figures at the corner.
The gain bench (last section) runs the same model on its own runs for the bandwidth and peaking
rows. The model bench's steps are listed by name in `elvox/model_bench.py`. The ring and divider steps run in
one lane and the pump and pushing steps in another, and then the spur and loopmodel steps run in
turn. The lanes run side by side only when the bench is given two cores. signoff gives each bench
one core (OMP_NUM_THREADS=1), so under signoff the bench simulates one deck at a time, and so does
the loop bench with its settling and transistor runs.

## Filter

The filter (`cells/lpf.spice`) has R1 in series with C1 and C2 from VCTRL to VSS, and R3 from VCTRL
to VTUNE, where C3 sits. The four cores load VTUNE in two parts. C_L is the load on VTUNE itself.
Each core's floating-pair varactor takes its channel from VTUNE through 20 kohm, so the eight
channel nodes form a second node V_ch, with C_ch to VSS behind R_ch (about 2.5 kohm with 1.3 pF).
The varactors set the frequency from V_ch, not from VTUNE. With V_z the node between R1 and C1 and
i the pump current, the state equations are

    C1 dV_z/dt            = (V_CTRL - V_z) / R1
    C2 dV_CTRL/dt         = i - (V_CTRL - V_z) / R1 - (V_CTRL - V_TUNE) / R3
    (C3 + C_L) dV_TUNE/dt = (V_CTRL - V_TUNE) / R3 - (V_TUNE - V_ch) / R_ch
    C_ch dV_ch/dt         = (V_TUNE - V_ch) / R_ch

written dx/dt = A x + b i. With Y_T = s (C3 + C_L) + 1/(R_ch + 1/(s C_ch)) the admittance at VTUNE,
the transimpedance from the pump to V_ch is

    Z(s) = 1 / (s C2 + 1/(R1 + 1/(s C1)) + 1/(R3 + 1/Y_T)) / (1 + R3 Y_T) / (1 + s R_ch C_ch)

`LoopParams` takes R_ch and C_ch as `r_ch` and `c_ch`. With C_ch at zero the channel node is
dropped, and the model has three nodes with the frequency taken from VTUNE, as before the floating
pair. The network is passive, so A has real eigenvalues lambda_m (one of them zero) and the model
works in its eigenbasis, where each mode m relaxes as exp(lambda_m t).

## Sampled loop

The phase error e_k is the feedback edge's time less the reference edge's time at reference edge k,
so it is positive when the reference leads. With T = 1/f_ref, each edge delivers the charge Icp e_k
and the feedback edge then moves by the integral of the tuning node V_ch over the following period:

    x_k+      = x_k + b Icp e_k
    e_k+1     = e_k - (Kvco T / N) integral over 0..T of V_ch
    x_k+1     = exp(A T) x_k+

With c_m, d_m the mode weights of V_ch and of a unit charge and phi_m = (exp(lambda_m T) - 1) /
lambda_m, the open-loop gain is

    L(z) = (Icp Kvco T / N) 1/(z - 1) sum over m of c_m d_m phi_m z / (z - exp(lambda_m T))

The jitter transfer is H(z) = L / (1 + L) and the error transfer is 1 - H = 1 / (1 + L). At low
frequency L(z) tends to the continuous gain Icp Kvco Z(s) / (N s), and the two agree within 0.1 % in
magnitude and 0.05 degrees in phase from 100 kHz to 1 MHz.

The bandwidth is the frequency where |H| falls 3 dB below its low-frequency value of one, and the
peaking is the maximum of 20 log |H|, both searched from 1 kHz to f_ref/2. A loop whose closed-loop
poles lie outside the unit circle raises an error instead of giving figures. `phase_step` runs the
recursion above from a phase error e_0 with the filter at rest and returns e_k at each edge.

The loop bench compares its runs with `phase_response` instead. It steps the plant below one
reference cycle at a time from a run's own state (the first error, the filter nodes with the
channel node, and the measured reference periods), with the oscillator read from the measured
tuning curve, so that a run whose V_ch crosses segments of the curve is followed without a single
Kvco. The tuning curve is the static one, frequency against V_ch settled at VTUNE. The pump's
charge at zero error (the intercept of its charge a cycle against skew) can be added at each
reference edge, and the loop then holds a static error of minus that charge over Icp.
`paired_response` runs the plant twice from one state with the two first errors of a pair of runs
stepped in opposite directions, and returns half the difference of the two responses, which is
what the loop bench compares with its transistor pair. `gain_ratio` and `paired_gain_ratio` fit
the factor on Icp that best matches a run's errors, or a pair's half difference.

With the nominal values of the design (Icp 450 uA at code 4, R1 4.67 kohm, C1 75 pF, C2 1.75 pF,
R3 2.0 kohm, C3 0.1 pF, C_L 0.02 pF, R_ch 2.5 kohm, C_ch 1.3 pF, Kvco 250 MHz/V, N 32) the model
gives the following (notes bench loop_gain, `make bench-notes CORNER=tt JOB=loop_gain`, model only).
The loop gain is scaled through Icp.

| Loop gain | Unity gain (MHz) | Margin (degrees) | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| 0.60 | 1.55 | 62.5 | 2.32 | 1.74 |
| 0.68 | 1.73 | 62.8 | 2.63 | 1.60 |
| 0.85 | 2.12 | 62.7 | 3.31 | 1.39 |
| 1.00 | 2.46 | 62.0 | 3.94 | 1.25 |
| 1.05 | 2.57 | 61.7 | 4.15 | 1.22 |
| 1.15 | 2.79 | 60.9 | 4.57 | 1.16 |

The continuous model gives 3.93 MHz and 1.25 dB at a loop gain of 1. The loop-gain calibration
aims below the nominal gain, so that the measured bands land inside 2.5 to 4 MHz
(`bandwidth` and `peaking` rows in `runs/table.md`).

## Supply jitter

A supply sine of amplitude A = 10 mV at f_m reaches the output by three paths, whose peak-to-peak
jitter is added in magnitude:

    J(f_m) = 2 A ( |K_push(f_m)| / (2 pi f_m f_out) |1 - H(f_m)| + |D_path| |H(f_m)| + |D_buf| )

K_push(f_m) (Hz/V) is the oscillator's pushing at the ripple's frequency, whose free-running
phase wander the loop removes below its bandwidth. Up to 3 MHz it is the whole frequency shift of a
supply step with every path moving together, so the biases, the coil taps and the buffers' supply
all settled (push_low). From 25 MHz up it is the pushing measured at the supply tones of 25 and 50
MHz, interpolated in log frequency between them and held at the 50 MHz figure beyond. Between 3
and 25 MHz neither was measured, and the AC-coupled varactor and tail feeds move from their
settled share of a ripple toward their share at the tones, so the largest of push_low and the
two tones' figures is taken there (`model.oscillator_pushing`). The error transfer peaks near
the loop's bandwidth, just below the rule's lower edge, so when a tone's figure is larger than
push_low the worst J lies just above 3 MHz and is set by that tone.

D_path (s/V) is the delay pushing of the reference path less that of the feedback path, which
the loop passes to the output in band. D_buf (s/V) is the phase buffer's delay pushing, outside
the loop. `supply_jitter_ps` gives the worst J over 400 frequencies spaced evenly in log
from 100 kHz to 50 MHz, in ps. The budget sensitivities of the plan (8 MHz/V at every frequency, 30 ps/V
and 25 ps/V) give 3.94 ps at a loop gain of 1 and 4.42 ps at 0.85 with the nominal values above (notes bench
loop_gain).

## Pump mismatch

The pump's UP current I_up and DN current I_dn differ a little. The detector turns both on at every
reference edge for its reset width t_rst, the width of each pulse when the two clocks arrive in
phase. In lock the net charge of a cycle is zero, so the weaker side stays on longer by the static
phase offset

    e = t_rst (I_dn - I_up) / min(I_up, I_dn)

with e the feedback edge's time less the reference edge's, as in the sampled loop. A strong UP
side therefore makes the feedback edge early. Over one period the pump drives I_up from the
reference edge (t = 0) and -I_dn from the feedback edge (t = e), and both stop at
t_end = max(e, 0) + t_rst. The net charge is zero, but the pulse pair has a component at f_ref of
amplitude

    I_1 = 2 f_ref | I_up (1 - exp(-j w t_end)) - I_dn (exp(-j w e) - exp(-j w t_end)) | / w

with w = 2 pi f_ref. For pulses short against the period, I_1 is close to w f_ref I_weak (t_rst +
|e|) |e|, so the spur grows with the square of the reset width. The ripple of the tuning node is
A = I_1 |Z(j w)|, with Z the transimpedance from the pump to V_ch given under "Filter", and the
spur is the sideband of a narrowband FM, 20 log10(Kvco A / (2 f_ref)). Far above the loop's
bandwidth the loop does not correct this ripple, so the open-loop ripple is the one that counts.

`model.static_offset`, `model.pump_tone` and `model.mismatch_spur` give e, I_1 and the pair (A,
spur). The loopmodel step takes I_up and I_dn at the band's calibrated code and at its lock voltage,
interpolated linearly between the pump step's VCTRL levels, and t_rst from the spur step. A lock
voltage outside the pump step's levels stops the step, as does a sweep with a missing code, a
current of the wrong sign or levels that do not rise.

The model counts only the static mismatch of the currents. The charge that the switches inject and
the feedthrough of the detector's edges are in the spur step's transistor run but not in the model,
so the model's spur is a lower bound on the bench's.

The model bench run alone at tt (`make model CORNER=tt`, schematic, commit fde14df, before the
regulated rail, 33 CPU-minutes) gave the figures below. Each list has one value for each of the
two reaching bands, whose Kvco at lock is 268.5 and 242.9 MHz/V. The pump step's largest mismatch over 0.30 to 0.80 V is 0.092 to
0.127 % over the eight codes, but near VMID, where the bands lock, it is a fifth of that or less.

| Figure | tt |
|---|---|
| `icp_code` | 1, 2 |
| `icp_mismatch_lock_pct` | 0.019, 0.018 |
| `pfd_reset_ps` (spur step) | 552.8 |
| `static_offset_ps` | -0.103, -0.097 |
| `spur_model_dbc` | -131.5 |
| `spur_dbc` (spur step, transistors) | -78.2 |
| `vtune_ripple_mv` (spur step) | 0.115 |

The static mismatch accounts for a small part of the bench's spur. The spur step's ripple is about
50 dB above the model's, so the switches' charge injection and the detector's feedthrough set the
spur, and the mismatch is not the part to improve.

## Agreement with transistors

`measure.step_error_pct` compares a model's phase-step response with a run's phase errors, both
taken at the run's reference edges from the same initial error. It gives the largest difference
between the two over the run's cycles as a percentage of the initial error, and the specification's
model agreement of 20 % applies to it.

## Plant

`Plant(curve, params, levels)` is the ring, the divider, the detector, the pump and the filter
stepped one reference cycle at a time, and `run(cycles, band, hold, hold_sel, icp_code)` returns the
feedback edges (ring cycles over 32) and the Q4 edges (ring cycles over 16) completed in the call,
with VTUNE at its end. The divider's fractional phase carries over from one call to the next.

While HOLD is asserted, VCTRL is driven to the selected level (HOLD_SEL 0 VMID, 1 VMIDL, 2 or 3
VMIDH) from the first cycle. The other nodes relax towards it exactly, C1 through R1 with about
350 ns, and VTUNE and the channel through R3 and R_ch in a few ns, so the channel is at the level
within a few cycles and the filter keeps the charge on C1 when the loop closes. With HOLD released,
the pump drives Icp (6 + code) / 10, with Icp the code-4 current of the parameters, for the
detector's error at the start of each cycle, and the filter is advanced exactly through the pulse
and the rest of the period. In every cycle the ring runs at the tuning curve's frequency for the
mean V_ch over that cycle. `TuningCurve` interpolates each
band's measured points linearly and holds the end values beyond them.

The detector's error is limited to one reference period, and a larger phase difference is dropped,
as a tri-state detector slips a cycle. While the pump is held the detector's phase is taken within
half a period, so the first error after release is the nearer edge pair. The pump stops sourcing
when VCTRL is above VDD - 0.15 V (VDD is 1.2 V unless the plant is given another) and stops
sinking below 0.15 V. A band that can't reach the reference's frequency therefore leaves VCTRL
at a rail and the feedback count short. For small errors the plant follows `phase_step` within
1 % of the step.

## Inputs at the corner

| Input | Source |
|---|---|
| R1, C1, C2, R3, C3 | `benches/lpf.sp`, the lpf cell at the corner |
| C_L, R_ch, C_ch | ring step, `_channel` |
| Tuning curves, reaching bands | ring step, `_curves` and `_reaching` |
| Kvco at each reaching band's lock point | ring step, `_kvco` |
| Pump current at each ICP code, hold levels | pump step, `_icp` and `_levels` |
| UP and DN currents at each ICP code and VCTRL level | pump step, `_sides` |
| Detector reset width t_rst | spur step, `_reset_s` (printed as `pfd_reset_ps`) |
| push_low, the tones' pushing, D_path, D_buf | pushing step, `_push` |

The ring step steps VTUNE from 0.55 to 0.65 V after its last slot at 0.55 V and fits the charge
over the next 10 ns, as the loop bench's tuning run does over 16 ns (Loop bench, "Varactor channel
load"). It prints C_fast + C_ch as `vtune_load_pf` and the three values as `vtune_c_fast_pf`,
`vtune_c_ch_pf` and `vtune_r_ch_kohm`. The spur step takes the sum as its load on VTUNE.

The lpf deck biases two copies of the cell at VMID and runs an .ac sweep from 100 kHz to 2 MHz.
With 1 V on both ports, R3 carries no current, so VCTRL's current is j w C1 V_z + j w C2 with
V_z = 1 / (1 + j w R1 C1) and VTUNE's current is j w C3. With VTUNE held at its bias, the current
through it is 1 / R3. Each value is the median over the sweep, and a row more than 5 % from it stops
the step. The five values at the three corners are given in the filter's section of the note on the
reference path, detector, pump, filter and bias (notes bench lpf).

## Figures

The step calibrates ICP for every band that reaches 4.0 GHz with the logic's own algorithm
(`elvox.logic.calibrate`) run on the plant, then evaluates the supply jitter and the pump's mismatch
with the measured current at the chosen code and the band's Kvco at lock. Lists have one value for
each reaching band, in the ring step's order. The bandwidth and peaking rows are the gain bench's
(below), so that the filter fault reruns that short bench alone.

| Figure | Meaning |
|---|---|
| `icp_code` | ICP code chosen by the calibration |
| `supply_jitter_ps` | Worst supply jitter over the reaching bands, calibrated (ps pk-pk) |
| `icp_mismatch_lock_pct` | (I_up - I_dn) over their mean at the calibrated code and the lock voltage (%) |
| `static_offset_ps` | Static phase offset e from that mismatch (ps, positive when the reference leads) |
| `spur_model_dbc` | Worst reference spur from that mismatch over the reaching bands (dBc) |
| `lock_time_us` | Cold-start lock time from `elvox.logic.cold_start`, band search and calibration included (us) |
| `lock_bias_us`, `lock_ring_us`, `lock_search_us`, `lock_final_us`, `lock_cal_us`, `lock_close_us` | The same cold start's time in the bias wait, the ring check (with any restarts), the binary search, the final comparison, the calibration and the closed loop up to LOCK (us), which add up to `lock_time_us` |
| `r1_kohm`, `c1_pf` | R1 and C1 measured at the corner |

The step stops with an error that names the missing step when the ring, pump, pushing or spur figures
are absent, when no band reaches 4.0 GHz, and when the cold start does not lock.

The cold start is dominated by the calibration. In run H the model bench gave a lock time of
192.8 us at every corner (the plant's curves differ, but every wait is a fixed count), made up as
follows.

| Part (model bench, run H) | Reference cycles | Time (us) |
|---|---|---|
| Bias wait | 2560 | 20.5 |
| Ring check, codes 15 and 0 | 192 | 1.5 |
| Binary search | 4 x (16 + 128) | 4.6 |
| Final comparison, two codes | 2 x (16 + 1024) | 16.6 |
| Calibration, two hold levels | 2 x (1024 + 8192) + 9 | 147.5 |
| Loop closed up to LOCK | 256 | 2.0 |

The bias wait is set by bias_ref's start at ss, 1.14 V and -40 C, and the calibration's two 8192-cycle
windows by the resolution of the chord. Counting a faster clock than Q4 in the calibration would shorten
its windows in proportion, which the controller does not do yet.

## Gain bench

The bandwidth and peaking rows come from the gain bench (`elvox/gain.py`, run as
`python3 -m elvox.blocks gain`, or `make gain CORNER=tt` while designing). It simulates at the
corner only what the loop gain depends on and then evaluates the same sampled model after the
logic's own calibration, so that the filter fault reruns a few CPU-minutes a corner instead of the
model bench. It shares no run with the model or loop bench. Its ring runs form one lane and its
pump and filter runs another, side by side only when the bench is given two cores.

| Run | Deck | Circuit | Gives |
|---|---|---|---|
| filter | `lpf` | lpf alone, biased at VMID | R1, C1, C2, R3 and C3 by .ac, as the loopmodel step reads them |
| pump, one a code | `gain_pump` | bias_ref, pfd and cp, VCTRL held at bias_ref's VMID by a follower, REF_CK and FB_CK from kit inverters driven through 200 ohm, ICP from VDD through 100 ohm | The charge into VCTRL of one reference cycle at each of the skews -150, 0 and +150 ps, after a first cycle at -150 ps. The slope of charge against the skew measured at the detector's inputs is the effective current (`measure.pump_gain`), and bias_ref gives VMIDL, VMID and VMIDH |
| ring, one a band and tuning voltage | `gain_ring` | bias_ref, vreg, vco_ring and ph_tree with the first div2_cml and 30 fF a side on every phase, BAND and RING_EN from VDD through 100 ohm, the band set before the operating point | PH0's drain frequency from 4.75 to 6.25 ns after the start from every tank, with VTUNE driven by a follower to bias_ref's VMIDL, VMID or VMIDH in the same deck, or to a set voltage (0.30 V, 0.80 V, the lock point) |

The code can't be stepped within one pump run, because the replica loop takes tens of ns to
settle after a code change. The first cycle after the operating point reads about 2 fC away from
the following ones at the same skew, so it is not taken.

The reaching bands are found by bisection. As the logic's search does, each bit of the code is
set from the top and kept while the ring reaches 4.0 GHz at VMID, which gives the last band that
does. That band and the faster ones lock below VMID, and the search goes down from it while a
band's VMIDL point, or else its 0.30 V point, is at 4.0 GHz or below. The slower bands lock above
VMID and the search goes up while a band's VMIDH point, or else its 0.80 V point, is at 4.0 GHz or
above. The first band on each side that fails bounds the list. A higher code that is not slower
than a lower one at any voltage read at both stops the bench. Every reaching band is then read at
VMIDL, VMID and VMIDH, and at the lock point estimated from its points by linear interpolation.
The slope at lock is the derivative at the lock run's voltage of the quadratic through that run
and the two points nearest to it that lie 30 mV or more away. The lock voltage is then moved by
the lock run's own error over that slope (`vtune_lock_v`). The first lock run steps VTUNE by
0.1 V after its reading and fits the cores' load C_fast, R_ch and C_ch over the next 6 ns
(`measure.channel_load`).

Every point is a run from rest read over the same window, so the rail's recovery from the ring's
start (it sags about 20 mV and recovers over 20 to 25 ns) and the varactors' bias shift are
common to all of them. The chords and slopes still move with the read time. At tt, band 8, the
chord from 0.50 to 0.60 V read 184, 186, 194 and 201 MHz/V over 3.25 to 4.5, 4.75 to 6.25, 8 to
10 and 22 to 24 ns (gain_ring runs held 24 ns, schematic). The calibrated loop gain goes with
Kvco at lock over the chord, so a scale common to both cancels, and their ratio moves less. Over
0.30 to 0.80 V in 0.1 V segments, the 4.75 to 6.25 ns window reads each segment's slope within 5 %
of the runs read from 8 to 10 ns, where the 3.25 to 4.5 ns window of the ring step is up to 9 %
off (the chord from 0.545 to 0.70 V 5.5 % low). The uncalibrated figures carry the whole scale. The ring runs use the ring step's trapezoidal
rule and 5 ps maximum step.

The model is `LoopParams` from the filter, the cores' load, the slope at lock and the pump's
current at the code, evaluated by `model.closed_loop`. The calibration is `logic.calibrate`, the
RTL in Icarus closed around the plant, with code 4's current and the band's own hold levels. Its
tuning curve for the band is the band's measured points (hold levels, lock point and any window
end). Its sequence counts codes 0 and 15 in the ring check, so every other code gets the nearest
reaching band's points moved by the mean band step, fitted to the VMID readings of the search.

| Printed | Meaning |
|---|---|
| `bw_mhz`, `peaking_db` | Bandwidth (MHz) and peaking (dB) of the jitter transfer at the calibrated code, one value a reaching band (rows bandwidth and peaking) |
| `icp_code` | ICP code chosen by the logic's calibration, one a reaching band |
| `bw_uncal_mhz`, `peaking_uncal_db` | The same at ICP code 4 |
| `reach_band` | The reaching bands, in increasing code, the order of every list below |
| `ring_vmidl_ghz`, `ring_vmid_ghz`, `ring_vmidh_ghz` | Frequency at each hold level |
| `ring_lock_v`, `ring_lock_ghz` | The lock run's VTUNE and frequency |
| `vtune_lock_v`, `kvco_lock_mhz_per_v` | Lock voltage and slope at lock, the Kvco of the model |
| `chord_vmidl_vmid_mhz_per_v`, `chord_vmid_vmidh_mhz_per_v` | The two chords that the calibration can count |
| `ring_run_band`, `ring_run_v`, `ring_run_ghz` | Every ring run in the order run: band, VTUNE and frequency |
| `band_step_mhz` | Mean band step from the search's VMID readings |
| `c_fast_pf`, `c_ch_pf`, `r_ch_kohm` | The cores' load on VTUNE |
| `vmidl_v`, `vmid_v`, `vmidh_v` | bias_ref's hold levels in the code 4 pump run |
| `icp_ua`, `pump_offset_fc` | Effective current and charge at zero skew at codes 0 to 7 |
| `r1_kohm`, `r3_kohm`, `c1_pf`, `c2_pf`, `c3_pf` | Filter values |
| `ring_cpu_s`, `pump_cpu_s`, `lpf_cpu_s`, `cpu_s` | ngspice analysis time of the bench's decks |

The bench at the three corners, each run alone with `signoff sim` at commit af92cff (schematic
blocks, model and the logic's RTL), gave the figures below. Each list has one value for each
reaching band. The CPU time is ngspice's analysis time on a machine that other simulations shared.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reaching bands | 8, 9 | 6, 7 | 10, 11 |
| VMIDL, VMID, VMIDH (V) | 0.4157, 0.5447, 0.6445 | 0.4489, 0.5881, 0.6948 | 0.3897, 0.5104, 0.6040 |
| Lock voltage (V) | 0.5058, 0.7009 | 0.4833, 0.6637 | 0.4175, 0.6101 |
| Slope at lock (MHz/V) | 193.0, 158.1 | 220.3, 181.9 | 178.2, 151.8 |
| Chord VMIDL to VMID (MHz/V) | 195.1, 191.8 | 216.1, 214.5 | 171.0, 168.7 |
| Chord VMID to VMIDH (MHz/V) | 179.5, 177.4 | 193.2, 186.3 | 161.5, 155.0 |
| Pump at codes 0, 4, 7 (uA) | 271.9, 446.1, 579.5 | 272.9, 440.0, 568.0 | 281.7, 467.3, 613.2 |
| ICP code | 4, 5 | 3, 4 | 7, 7 |
| `bw_mhz` | 2.972, 2.669 | 3.460, 3.134 | 3.372, 2.873 |
| `peaking_db` | 1.481, 1.585 | 1.193, 1.262 | 1.583, 1.756 |
| `bw_uncal_mhz` | 2.972, 2.428 | 3.837, 3.134 | 2.582, 2.226 |
| Ring runs, accepted time points of all decks | 13, 33525 | 12, 29529 | 13, 35024 |
| `cpu_s` (ring, pump) | 241.3 (191.9, 49.4) | 190.5 (141.0, 49.5) | 284.0 (218.2, 65.8) |

The model bench of run J gave 3.060 and 2.921 MHz at tt, 3.456 and 3.350 at ss_hot and 3.017 and
2.839 at ff_cold. Its slopes at lock agree within 3 %, and its figures are those of a code one
step higher at tt band 9 and ss_hot band 7 and one step lower at ff_cold band 10: with those codes
the gain bench's own parts give 2.916 MHz at tt band 9, 3.456 at ss_hot band 7 and 3.110 at
ff_cold band 10 (model only). Run J's chords were interpolated at the hold levels from a curve read
3.25 to 4.5 ns after each start, where the upper chord reads about 5 % low. At ff_cold both bands
take the pump's largest code, and band 11's chord asks for about 13.8 of the pump's units (6 plus
the code) where the largest code gives 13.

With the filter fault (R1 a decade low) on a copy of the tree, the bench at tt gave 15.917 and
16.355 dB of peaking and 1.470 and 1.393 MHz (`signoff sim`, gain bench, schematic and model,
249.7 CPU-seconds), so the peaking and bandwidth rows fail.
