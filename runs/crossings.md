# Crossings

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges
allow, with `signoff sim ... --at` on a corner, or with the notes benches (`make bench-notes`, whose
configuration adds the corners tt_rc_wcs and tt_rc_bcs). All figures are from the schematic.

| Crossing | How it is run |
|---|---|
| slow and cold | ss_hot at temp=-40 (ss, 1.14 V, R and C wcs) |
| fast, hot and low supply | ff_cold at vdd=1.14 and temp=125 (ff, R and C bcs) |
| typical, cold and low supply | tt at vdd=1.14 and temp=-40 |
| passives against transistors | tt with R and C both wcs, and both bcs (corners tt_rc_wcs and tt_rc_bcs) |

## Hold levels and pump (`make deck STEP=pump`)

| Run | VMIDL (V) | VMID (V) | VMIDH (V) | Worst UP/DN mismatch |
|---|---|---|---|---|
| ss_hot at -40 C | 0.459 | 0.601 | 0.710 | 0.039 % |
| ff_cold at 1.14 V and 125 C | 0.412 | 0.539 | 0.638 | 0.333 % |
| tt, R and C wcs (notes bench bias, commit e32f671) | 0.407 | 0.534 | 0.632 | not run |
| tt, R and C bcs (notes bench bias, commit e32f671) | 0.426 | 0.557 | 0.659 | not run |
| ff at 1.14 V and -40 C (notes bench bias, commit e32f671) | 0.387 | 0.506 | 0.599 | not run |

Every level stays inside 0.35 to 0.75 V. The pump rows were run on an earlier bias_ref, before the
loop's cascodes took their own gate. A zero-current DC solution exists at ss, 1.14 V and -40 C. With
the pull-up on the loop's cascode gate, the notes bench bias_start (commit e32f671) brings VMID within
1 % of its value 0.69 us after a 1 us supply ramp and 1.27 us after an EN edge there, and VVAR in 3.03
and 3.22 us. The logic's bias wait is 2560 reference cycles (20.5 us).

## Bias supply transfer and hold (notes benches bias_ac and hold, commit e32f671)

| Run | VVAR (V) | VVAR worst transfer (%) | VG2 worst transfer (%) | Hold gates at VMIDL, VMID, VMIDH (kohm) | Longest hold settling to 1 mV (us) |
|---|---|---|---|---|---|
| ss_hot at -40 C | 1.032 | 10.72 (9.92 at 100 kHz) | 3.66 | 0.63, 3.97, 0.96 | 6.26 between levels (VMIDL to VMIDH), 6.66 from 0.30 V to VMID |

On the cells of commit 6f6188c, before the rail and VVAR's own pull-up reference, the worst transfers
were 11.46 and 7.60 %.

## Dividers (`make deck STEP=divider`, commit cc9bc90)

Least input swing a side at which both stages divide from rest without a kick, worse stage, in mV.
The runs use the cells of commit cc9bc90, with the tailed retime as the second stage's load; div2_cml,
cml2cmos and retime have not changed since. The two
crossings with two settings were run as `ELVOX_DECK=divider signoff sim signoff/elvox.toml model
--corner ... --at vdd=1.14 --at temp=...`.

| Run | 3.4 GHz | 3.8 GHz | 4.2 GHz | 4.6 GHz | CPU s |
|---|---|---|---|---|---|
| ss_hot at -40 C | 63.3 | 61.0 | 59.4 | 41.7 | 173 |
| ff_cold at 1.14 V and 125 C | 101.5 | 98.3 | 95.6 | 77.6 | 175 |
| tt at 1.14 V and -40 C | 64.7 | 62.1 | 60.0 | 58.5 | 184 |

The worst, 101.5 mV, is what the ring's least swing a side must exceed twice over at the fast, hot,
low-supply crossing. The second stage sets every figure, as at the corners.

## Oscillator core (scratch ring decks with bias_ref, vco_ring, ph_tree and one div2_cml, band 8, VTUNE 0.55 V)

| Run | Core current (mA) | Against tt |
|---|---|---|
| tt | 2.47 | |
| ss_hot at -40 C | 2.33 | -5.5 % |
| ff_cold at 1.14 V and 125 C | 2.75 | +11.6 % |
| tt at 1.14 V and -40 C | 2.46 | -0.4 % |

The core current stays within 15 % of tt at every crossing. These runs were made with C2 at 60 fF,
before the change to 15 fF, on a core that has since changed, and are superseded by the ring step
rows below.

## Ring step (`ELVOX_DECK=ring signoff sim ... --at`, floating-pair varactor)

| Run | cover_lo (GHz) | cover_hi (GHz) | Least overlap (step) | Kvco at lock (MHz/V) | Flatness (%) | Least Kvco (MHz/V) | Core current (mA) | core_vmax (V) | Least swing (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot at -40 C | 3.565 | 4.378 | 1.10 | 260, 292, 208 | 24 to 30 | 208 | 2.371 | 1.421 | 0.188 |
| ff_cold at 1.14 V and 125 C | 3.807 | 4.568 | 0.83 | 242, 218, 137 | 29 to 34 | 133 | 2.789 | 1.485 | 0.257 |
| tt at 1.14 V and -40 C | 3.672 | 4.482 | 1.17 | 251, 266, 237 | 20 to 44 | 159 | 2.460 | 1.455 | 0.227 |

Coverage, overlap and the least Kvco are met at
every crossing. The core current is within -4.5 and +12.3 % of run C's 2.483 mA at tt, inside 15 %.
Kvco is no flatter than at the corners (signoff/pending).

After the primary taps were fed through 58 ohm and the tails raised to 36 units, the ring step was
run again at the slow, cold crossing (`make deck STEP=ring CORNER=ss_hot AT=temp=-40`).

| Run | cover_lo (GHz) | cover_hi (GHz) | Least overlap (step) | Kvco at lock (MHz/V) | Flatness (%) | Least Kvco (MHz/V) | Core current (mA) | core_vmax (V) | Least swing (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot at -40 C | 3.583 | 4.367 | 0.81 | 239, 258, 203 | 17 to 21 | 196 | 2.740 | 1.308 | 0.226 |

The core current is 5.0 % below the tt figure of the same ring step (2.884 mA). The fast, hot,
low-supply crossing was run only on an intermediate design (tails at 44 units, 93 ohm taps), where
the least Kvco was 123.9 MHz/V against 125 (3.736 mA, 1.425 V, swing 0.383 V); it was not run with
the 58 ohm feeds and 36 units.

## Pushing step (`ELVOX_DECK=pushing signoff sim ... --at`)

| Run | push_osc (MHz/V, 25 and 50 MHz) | Worst over the band (MHz/V) | path_diff (ps/V, 5 and 25 MHz) | transfer_vvar (%) |
|---|---|---|---|---|
| ss_hot at -40 C | stopped | | | |
| ff_cold at 1.14 V and 125 C | 45.8, 37.9 | 41.5 | 42.4, 37.8 | 31.0 |
| tt at 1.14 V and -40 C | 53.4, 45.9 | 45.6 | 43.4, 30.0 | 29.9 |

These runs were made before VVAR and VG2 were held by MOS capacitors, so their push_osc and
transfer_vvar columns are superseded; the path_diff column does not involve the ring. At ss_hot at
-40 C the step stopped: a 0.5 uA current into VG2 moved it by -0.41 V, because the
operating point with the injection landed in bias_ref's zero-current state (signoff/pending,
bias_ref_start). At the other two crossings the paths differ by 30 to 43 ps/V, above the 19 ps/V
at the corners.

## Rail (`make deck STEP=vreg`, commit e32f671)

Run on the present vreg (600 pF on the rail) and bias_ref, with `--corner ss_hot --at temp=-40` and `--corner ff_cold
--at vdd=1.14 --at temp=125`. The start runs hold 5 or 25 mA from the first instant and compare the
rail with the operating point of the step's .ac deck.

| Run | VREG at 5, 25 mA (V) | VREFR (V) | Vds - Vdsat at 25 mA (mV) | Start peak (V) | Settling to 1 % after EN, 5 and 25 mA (us) | After the 1 us ramp (us) | End against the operating point (%) | CPU s |
|---|---|---|---|---|---|---|---|---|
| ss_hot at -40 C | 0.8534, 0.8455 | 0.3525 | 141.9 | 0.8534, 0.8455 | 3.36, 3.37 | 3.69, 3.69 | -0.002 | 15.8 |
| ff_cold at 1.14 V and 125 C | 0.8588, 0.8466 | 0.3504 | 76.2 | 0.8588, 0.8466 | 2.06, 2.08 | 2.47, 2.48 | 0.000 | 6.7 |

Neither start overshoots its final value, and the pass device's terminals stay within 1.141 V of
each other. The same runs with 200 pF (commit 4c1369c) gave the same figures within 0.02 us.
Rejection, margin and noise at both crossings are in the oscillator's design notes (Regulated rail).

## Ring and pushing steps on the rail (commit 9d8fbbe)

Run once on the ring with its taps and phase buffers on VREG and the tails at 44 units, before the
rail's capacitor went from 200 to 600 pF and before VVAR's pull-ups took their own reference
(`make deck STEP=ring` and `STEP=pushing` with `CORNER=ss_hot AT=temp=-40` and with `CORNER=ff_cold`
at `--at vdd=1.14 --at temp=125`, schematic). Every run of the ring step starts from a kick into
the tanks and sustains its oscillation in the lower mode.

| Run | cover_lo (GHz) | cover_hi (GHz) | Least overlap (step) | Kvco at lock (MHz/V) | Flatness (%) | Least Kvco (MHz/V) | Core current (mA) | core_vmax (V) | Least swing (V) | VREG in the ring (V) | Rail current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot at -40 C | 3.600 | 4.353 | 0.677 | 208.4, 171.4 | 9.3, 13.2 | 171.4 | 3.460 | 1.394 | 0.291 | 0.816 | 19.9 |
| ff_cold at 1.14 V and 125 C | 3.828 | 4.504 | 0.545 | 185.1, 167.6 | 23.5, 23.5 | 125.3 | 3.676 | 1.396 | 0.357 | 0.829 | 21.9 |

| Run | Band | push_low (MHz/V) | Tones at 25 and 50 MHz (MHz/V) | sens_vdd (MHz/V) | VVAR, VG2 share (%) | path_diff at 5 and 25 MHz (ps/V) | Buffer (ps/V) |
|---|---|---|---|---|---|---|---|
| ss_hot at -40 C | 7 | 21.58 | 22.25, 19.93 | -1.6 | 11.29, 7.38 | 34.19, 32.36 | 1.05 |
| ff_cold at 1.14 V and 125 C | 12 | 9.41 | 15.85, 17.23 | -6.6 | 1.64, 2.88 | 40.99, 37.41 | 0.89 |

The whole pushing below 3 MHz misses 5 MHz/V at both crossings. At the slow, cold crossing VVAR
moves 11.3 % of a ripple, because its pull-ups leave saturation with VVAR at 1.03 V
(bias_supply_rejection in signoff/pending). The reference and feedback paths differ by 32 to 41 ps/V
at the crossings, against about 30 (path_diff_crossings). The least Kvco at the fast, hot, low-supply
crossing is 125.3 MHz/V, at the architecture's floor of 125. VREG in the ring is the mean over each
reading's window, while the rail still recovers from the ring's start (it dips from 0.846 to 0.820 V
within 5 ns of the kick at tt and is at 0.835 V by 16 ns, with 200 pF on the rail).

## Not run at the crossings

The spur step needs the ring step's figures in the same run and was not run at the crossings, nor
was the loop bench (40 to 70 CPU-minutes a run). The logic bench has no corner.
