# Loop model

The loop model in `elvox/model.py` is the charge-pump loop sampled at the 125 MHz reference. The
detector's error at each reference edge puts a charge into the filter, the filter's state equations
are advanced exactly over one reference period, and the feedback edge moves by the divided integral
of the oscillator's frequency. The same equations give the loop's transfer functions, its phase-step
response and the plant that the logic's testbench closes around. The model bench's last step,
`loopmodel` in `elvox/model_step.py`, feeds it with the block benches' figures at the corner.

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
Kvco. The tuning curve is the static one, frequency against V_ch settled at VTUNE.

At tt with the first loop's values (Icp 450 uA, R1 4.67 kohm, C1 75 pF, C2 1.75 pF, R3 2.0 kohm,
C3 0.5 pF, C_L 0.89 pF, Kvco 248 MHz/V, N 32) the model gives the following. The loop gain is
scaled through Icp.

| Loop gain | Unity gain (MHz) | Margin (degrees) | Bandwidth (MHz) | Peaking (dB) |
|---|---|---|---|---|
| 0.60 | 1.54 | 64.2 | 2.24 | 1.69 |
| 0.68 | 1.73 | 64.8 | 2.53 | 1.55 |
| 0.85 | 2.12 | 65.2 | 3.17 | 1.33 |
| 1.00 | 2.46 | 64.8 | 3.75 | 1.20 |
| 1.05 | 2.58 | 64.6 | 3.95 | 1.16 |
| 1.15 | 2.80 | 64.1 | 4.36 | 1.09 |

The continuous model gives 3.74 MHz and 1.20 dB at a loop gain of 1.

## Supply jitter

A supply sine of amplitude A = 10 mV at f_m reaches the output by three paths, whose peak-to-peak
jitter is added in magnitude:

    J(f_m) = 2 A ( |K_push| / (2 pi f_m f_out) |1 - H(f_m)| + |D_path| |H(f_m)| + |D_buf| )

K_push (Hz/V) is the oscillator's pushing, whose free-running phase wander the loop removes below
its bandwidth. D_path (s/V) is the delay pushing of the reference path less that of the feedback
path, which the loop passes to the output in band. D_buf (s/V) is the phase buffer's delay pushing,
outside the loop. `supply_jitter_ps` gives the worst J over 400 frequencies spaced evenly in log
from 100 kHz to 50 MHz, in ps. The first loop's budget sensitivities (8 MHz/V, 30 ps/V and 25 ps/V)
give 3.91 ps at a loop gain of 1 and 4.39 ps at 0.85.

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
| K_push, D_path, D_buf | pushing step, `_push` |

The ring step steps VTUNE from 0.55 to 0.65 V after its last slot at 0.55 V and fits the charge
over the next 10 ns, as the loop bench's tuning run does over 16 ns (Loop bench, "Varactor channel
load"). It prints C_fast + C_ch as `vtune_load_pf` and the three values as `vtune_c_fast_pf`,
`vtune_c_ch_pf` and `vtune_r_ch_kohm`. The spur step takes the sum as its load on VTUNE.

The lpf deck biases two copies of the cell at VMID and runs an .ac sweep from 100 kHz to 2 MHz.
With 1 V on both ports, R3 carries no current, so VCTRL's current is j w C1 V_z + j w C2 with
V_z = 1 / (1 + j w R1 C1) and VTUNE's current is j w C3. With VTUNE held at its bias, the current
through it is 1 / R3. Each value is the median over the sweep, and a row more than 5 % from it stops
the step. A hand run of the deck with the kit's typical, worst and best resistor and capacitor
sections gave these values.

| Section | R1 (kohm) | C1 (pF) | C2 (pF) | R3 (kohm) | C3 (pF) |
|---|---|---|---|---|---|
| typical, 27 C | 4.674 | 75.02 | 1.756 | 1.999 | 0.502 |
| worst, 125 C | 5.239 | 82.52 | 1.931 | 2.237 | 0.552 |
| best, -40 C | 4.172 | 67.54 | 1.581 | 1.788 | 0.452 |

## Figures

The step calibrates ICP for every band that reaches 4.0 GHz with the logic's own algorithm
(`elvox.logic.calibrate`) run on the plant, then evaluates the loop with the measured current at the
chosen code and the band's Kvco at lock. Lists have one value for each reaching band, in the ring
step's order.

| Figure | Meaning |
|---|---|
| `icp_code` | ICP code chosen by the calibration |
| `bw_mhz` | Jitter-transfer bandwidth after calibration (MHz) |
| `peaking_db` | Jitter-transfer peaking after calibration (dB) |
| `bw_uncal_mhz` | Bandwidth at ICP code 4 (MHz) |
| `peaking_uncal_db` | Peaking at ICP code 4 (dB) |
| `supply_jitter_ps` | Worst supply jitter over the reaching bands, calibrated (ps pk-pk) |
| `lock_time_us` | Cold-start lock time from `elvox.logic.cold_start`, band search and calibration included (us) |
| `r1_kohm`, `c1_pf` | R1 and C1 measured at the corner |

The step stops with an error that names the missing step when the ring, pump or pushing figures are
absent, when no band reaches 4.0 GHz, and when the cold start does not lock.

## Third attempt

The third attempt at the model agreement row added the channel node to the plant (see "Filter")
and met the row at ss_hot (Loop bench, "Third attempt"). The same plant moves the calibrated bandwidth and
peaking. The channel's lag costs phase near the unity-gain frequency, so at the same ICP code the
bandwidth rises by about 7 % and the peaking by about 0.12 dB against the lumped load that the ring
step read before.

The figures below were computed with the new plant from the ring step run alone at each corner
(`make deck STEP=ring CORNER=...`, schematic), with the pump's currents and hold levels and the
lpf values of run D, and with the logic's calibration in Icarus. The model bench itself was not
run. The ring step gave C_fast 0.015, 0.014 and 0.017 pF, C_ch 1.286, 1.364 and 1.197 pF and R_ch
2.447, 2.730 and 2.202 kohm at tt, ss_hot and ff_cold.

| Corner | ICP codes | bw_mhz | peaking_db |
|---|---|---|---|
| tt | 1, 2, 4 | 2.83, 3.21, 3.92 | 1.52, 1.41, 1.25 |
| ss_hot | 1, 1, 7 | 3.38, 3.56, 4.18 | 1.20, 1.16, 1.07 |
| ff_cold | 3, 7, 7 | 3.21, 4.20, 3.40 | 1.63, 1.38, 1.57 |

With TARGET at its former reset value of 1097 the bandwidth leaves its 4.0 MHz limit in one band at
ss_hot and one at ff_cold, each at code 7. TARGET was first lowered to 1000 for that reason. The
whole run on the core with fed primary taps (run E) then gave 4.371 MHz at ss_hot band 7, which
calibrates on the chord above VMID, while band 6 calibrated below VMID gave 3.256 MHz. The chord
below VMID spans about 1.3 times the one above it, so bands fast at VMID read a larger slope and got
fewer pump units for the same Kvco. The logic now scales the lower chord by 49/64, and TARGET resets
to 820. The model bench at each corner, with every block simulation reused from run E and only the
loop model and the logic's calibration run again (run F), gave these figures.

| Corner | ICP codes | bw_mhz | peaking_db |
|---|---|---|---|
| tt | 1, 2 | 2.949, 3.043 | 1.484, 1.455 |
| ss_hot | 1, 4 | 3.256, 3.635 | 1.222, 1.149 |
| ff_cold | 4, 5 | 3.009, 2.825 | 1.697, 1.769 |

## Reused simulations

`elvox.decks.run` stores the tables of every deck run that succeeds under `build/cache/decks/KEY/`,
together with its ngspice log. When a later run has the same key, the stored tables are copied into
its run folder and nothing is simulated. The key is a SHA-256 hash of the following parts:

| Part | Content |
|---|---|
| Deck | Title line and body with the parameters filled in, without the include lines that the runner adds |
| Own includes | Text of each file that the deck includes from its run folder (`push_probes.spice`) |
| Subcircuits | Exact text of every `.subckt` that the deck reaches, directly or through other subcircuits, in the cell netlist, the kit's standard cells and `cells/top/`, and any statement outside a subcircuit in those files |
| Header | The corner's model header, which names the kit's corner libraries and sections |
| Kit | Contents of the kit's `libs.tech/ngspice` folder (model libraries, OSDI files and init file) |
| Simulator | The version line of `ngspice -v` |

The include paths are left out, so a copy of the project at another path finds the entries of the
original. This is the case when signoff plants a fault in a copy of the project and its build. A
subcircuit that the deck does not reach is left out as well, so the loop filter fault reruns only
the model bench decks that contain the filter (`spur` and `lpf`) and reads every other one from the
cache.

An entry is written into a temporary folder and then renamed, because the model bench runs its two
lanes in threads. A run that fails, or whose tables can't be read, is never stored. A reused deck
leaves `DECK.reused` in its run folder in place of `DECK.log`, with the key and the CPU seconds of
the run that stored it, and a line on stderr names the deck and the key. `make cpu-table` counts a
reused deck as 0 s and lists it separately with the stored run's CPU time. Code that reads a deck's
CPU time should call `decks.cpu_seconds`, which returns 0 for a reused deck.

With the loop filter fault planted in a copy of the project and its build, the model bench
simulated only `spur` and `lpf` at each corner and reused every other deck.

| Corner | Simulated (CPU min) | Reused decks | Their stored runs (CPU min) |
|---|---|---|---|
| tt | 1.4 | 45 | 25.6 |
| ss_hot | 1.4 | 41 | 23.5 |
| ff_cold | 1.5 | 42 | 28.3 |

Note that a timed whole run must start without `build/cache/`, because decks stored by an earlier
run would otherwise be reused and the recorded CPU time would be too low. Removing the folder is
always safe (`make clean` removes it with the rest of the build).
