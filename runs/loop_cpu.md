# CPU time of the loop bench

Each figure is ngspice's own analysis time for one deck on one thread, as its log prints it with
`rusage time` (`measure.analysis_seconds`). The runs below were made with `make loop CORNER=...`
on the schematic, on this machine (8 cores) while other simulations shared it, with a load
average of 6 to 8. The same deck read 10 to 40 % apart between runs under that load (the
transistor run with xtrtol=7 took 49 ms a time point in one run and 72 ms in another), so the
figures are good to about a third. Run G ran alone on the machine.

## Seconds per simulated ns

| Run | Simulated | Run G, tt | L1, tt | L2, ff_cold | L3, ff_cold | L4, tt |
|---|---|---|---|---|---|---|
| search (run G: scan of 16 bands) | 4 runs of 6.5 ns (run G: 2 of 24 ns) | 6.7 | 4.6 | 5.8 | 5.5 | 4.5 |
| tune | 50 ns | 4.7 | 5.2 | 5.3 | 6.4 | 4.4 |
| pilot | 19 ns (run G: 27 ns) | 26.4 | 14.8 | 12.5 | 13.4 | 13.0 |
| blocks (loop_pump) | L1, L2: 1 us at a 5 ns step; L3: 8 runs of 34 ns at a 20 ps step | | 0.0012 | 0.0017 | 0.50 | 0.72 |
| tran | 89.4 to 89.5 ns | about 22 | 10.5 | 11.9 | 12.8 | 12.6 |
| settle | L1, L2: 1.12 us; L3: 1.36 us (run G: 1.92 us) at a 40 ps step | 0.31 | 0.35 | 0.38 | 0.37 | 0.45 |

## CPU seconds of each step

| Step | Run G, tt | Run G, ss_hot | Run G, ff_cold | L1, tt | L2, ff_cold | L3, ff_cold | L4, tt |
|---|---|---|---|---|---|---|---|
| search (run G: scan) | 323 | 279 | 395 | 120 | 151 | 142 | 118 |
| tune | 236 | 223 | 296 | 260 | 264 | 319 | 219 |
| pilot | 714 | 488 | 969 | 280 | 238 | 254 | 248 |
| blocks (lpf and loop_pump) | | | | 1.2 | 1.7 | 135 | 146 |
| tran | 2031 | 1343 | 2636 | 941 | 1060 | 1141 | 1123 |
| settle | 594 | 608 | 675 | 396 | 429 | 507 | 619 |
| Sum, CPU-minutes | 65.0 | 49.0 | 82.9 | 33.3 | 35.7 | 41.6 | 41.2 |

The aim of about 18 CPU-minutes a corner is missed. The transistor run is 47 % of the sum at tt by
itself: its 89.5 ns of the whole PLL need about 19300 time points at the 5 ps maximum step, which
is the least of 50 steps a 4 GHz cycle that a frequency reading needs.

## Bench runs

| Run | Corner | What changed | Figures | CPU |
|---|---|---|---|---|
| Scratch A (not committed) | tt | Run G's bench with `xtrtol=7` in the transistor deck only, reference lagging | Band 9, tuning lock 0.6251 V, pilot 4.00996 GHz (offset 9.96 MHz, pilot at trtol 1), trimmed 0.5806 V; errors -147.94, -143.75, -128.42, -108.64, -87.01, -65.68, -45.73, -27.20, -9.98, 6.01, 20.48 ps; tran_fout 3.99148 GHz | scan 207, tune 221, pilot 812, tran 1324 s (18352 points) |
| Scratch B (not committed) | tt | Run G's bench with `xtrtol=7` in the pilot and transistor decks, reference lagging, on scratch A's tuning run | Pilot 4.00631 GHz (offset 6.31 MHz), trimmed 0.5969 V; errors -152.69, -155.82, -147.74, -134.24, -118.13, -101.71, -86.13, -71.55, -57.68, -44.48, -32.36 ps; tran_fout 3.99386 GHz | pilot 295 s (27 ns, 5901 points), tran 996 s (18408 points) |
| L1 | tt | Every change of this build (bisection, xtrtol in pilot and transistor decks, pilot of one period, settling run of 140 cycles, reference leading, model from the corner's filter and pump, gain_ratio) | See below | search 120, tune 260, pilot 280, blocks 1.2, tran 941, settle 396 s: 33.3 CPU-minutes |
| L2 | ff_cold | As L1 | See below | search 151, tune 264, pilot 238, blocks 1.7, tran 1060, settle 429 s: 35.7 CPU-minutes |
| L3 | ff_cold | ICP code from the logic's calibration, pump in pulse mode (four cycles a skew, codes 4 and 5), settling run of 170 cycles | See below | search 142, tune 319, pilot 254, blocks 135, tran 1141, settle 507 s: 41.6 CPU-minutes |
| L4 | tt | As L3 with three cycles a skew (codes 4 and 3) | See below | search 118, tune 219, pilot 248, blocks 146, tran 1123, settle 619 s: 41.2 CPU-minutes |

L1 stopped with an error after its last deck: VTUNE's level before the first pump pulse was read
from the transistor run's record after it had been cut 2 ns before the first feedback edge. The
figures of L1 below come from its own decks' waveforms, read again by the corrected bench code
without simulating again. L2 ran with the corrected code.

| Figure | L1, tt | L2, ff_cold |
|---|---|---|
| Search readings (GHz) and band | 8: 4.02669, 9: 3.99140, 10: 3.94698, 12: 3.86432; band 9 | 8: 4.13505, 10: 4.05711, 11: 4.02645, 12: 3.97662; band 12 |
| Tuned band, lock voltage of the tuning run (V), Kvco there (MHz/V) | 9, 0.6251, 223.8 | 12, 0.7213, 165.8 |
| Pilot frequency (GHz), offset (MHz), trimmed lock voltage (V) | 4.00667, 6.67, 0.5953 | 4.00640, 6.40, 0.6827 |
| First divided period (PH0 cycles), reset release phase | 32, 0.286 | 32, 0.284 |
| Pump at code 4 (uA), R1 (kohm), C1, C2, C3 (pF), R3 (kohm) | 451.73, 4.674, 75.02, 1.756, 0.102, 1.999 | 476.57, 4.172, 67.54, 1.581, 0.092, 1.788 |
| Settling (140 cycles): locked, lock time (us), held cycles, final error (ps), final VTUNE (V) | 1, 0.266, 107, 5.8, 0.594 | 0, 0.834, 36, -9.2, 0.683 |
| Transistor run errors (ps), first and after each cycle | 147.20, 138.09, 129.95, 119.20, 107.30, 95.91, 85.72, 76.49, 67.71, 59.14, 51.31 | 146.39, 141.59, 135.94, 128.21, 120.12, 112.35, 104.60, 96.68, 89.11, 82.26, 75.86 |
| tran_vtune_mv, tran_sign_ok | 18.87, 1 | 24.24, 0 |
| tran_fout_ghz, tran_order_ok, power_mw | 4.00472, 1, 33.14 | 4.00364, 1, 38.39 |
| step_err_pct, settling and transistor run (%) | 6.65, 9.51 | 11.78, 9.15 |
| gain_ratio, settling and transistor run | 0.916, 0.901 | 0.835, 0.879 |

L2's settling and transistor runs shared the machine for their first 4 minutes with a third run of
this build's checks, so its CPU figures read somewhat high.

## xtrtol alone

Run G at tt gave step_err_pct 6.11 and 6.04 %, transistor-run errors from -156.7 to -35.9 ps and
tran_fout 3.99401 GHz (`runs/values.csv`, README). Scratch A set xtrtol=7 in the transistor deck
only, so that its pilot still stepped at about 1.3 ps. The pilot then read the whole loop 3.65 MHz
faster than scratch B's pilot at the same voltage, the trimmed voltage came out 16 mV low, and the
errors moved by up to 56 ps (ending at +20.5 ps) with tran_fout 2.5 MHz low. With both decks at
xtrtol=7 (scratch B), the first error is within 4 ps of run G's, the last within 3.5 ps
(-32.4 against -35.9 ps), and tran_fout within 0.15 MHz, while the pilot took 10.9 s a simulated
ns against 30.1 and the transistor run 11.1 against about 22.

## Misses of L2 (ff_cold)

- The settling run of 140 cycles locked after 100 cycles (0.834 us) and held 36, against 40. The
  band search left the trimmed lock voltage about 0.13 V above VMID (band 12, 3.977 GHz at VMID on
  the ring and tree), against about 0.045 V at tt, where lock came after 33 cycles. The bench
  now runs 170 cycles. L2 was not run again with them.
- The transistor run's error fell from 146.4 to 75.9 ps (0.518 of the first) against half, so
  tran_sign_ok is 0, while VTUNE rose by 24.2 mV as the correction needs. The loop runs at ICP
  code 4, where Kvco at the trimmed voltage is 166 MHz/V against 224 at tt, the ring's own drift
  (about 2 MHz slower over 40 ns) works against the correction, and the pump delivers less charge
  than the model counts (below).
- gain_ratio is 0.835 for the settling run against 0.85 (0.879 for the transistor run). In the
  settling run the oscillator is the model's own curve with the same channel load, and the filter
  values come from the same cell's .ac, so the term that differs is the pump. Over the transistor
  run's ten cycles, the charge that reaches the filter's capacitors (C1, C2, C3, C_fast and C_ch
  times their nodes' change) is 0.934 at tt and 0.902 at ff_cold of the pump's DC current at
  code 4 times the time UP is high less the time DN is high. Short pulses therefore deliver about
  7 to 10 % less current than the 500 ns halves of the pump run, and the model, which takes the
  DC current for pulses as wide as the error, has too high a loop gain by about that much.

## L3 (ff_cold) and L4 (tt)

| Figure | L3, ff_cold | L4, tt |
|---|---|---|
| Band, tuning lock voltage (V), Kvco (MHz/V) | 12, 0.7213, 165.8 | 9, 0.6251, 223.8 |
| Pilot offset (MHz), trimmed lock voltage (V) | 6.38, 0.6829 | 6.68, 0.5953 |
| VMIDL, VMID, VMIDH (V), search step per code (MHz) | 0.3897, 0.5104, 0.6040, 38.77 | 0.4157, 0.5447, 0.6445, 41.00 |
| icp_code, pump at code 4 and at code 5 (uA, pulse mode), offset (fC) | 5, 471.02, 517.54, -1.56 | 3, 451.13, 407.55, -2.51 |
| Charge a cycle at -150, -50, +50, +150 ps, code 5 (fC) | -78.47, -28.89, 25.03, 76.08 | -63.33, -23.95, 19.08, 58.17 (code 3) |
| Settling (170 cycles): locked, lock time (us), held cycles, final error (ps), final VTUNE (V) | 1, 0.498, 108, 6.2, 0.683 | 1, 0.554, 101, 9.4, 0.595 |
| Transistor run errors (ps), first and after each cycle | 146.32, 141.22, 134.84, 126.30, 117.34, 108.75, 100.13, 91.53, 83.37, 75.94, 69.10 | 147.22, 138.48, 131.25, 121.53, 110.73, 100.41, 91.12, 82.79, 75.39, 67.99, 60.40 |
| tran_vtune_mv, tran_sign_ok | 25.46, 1 | 18.60, 1 |
| tran_fout_ghz, tran_order_ok, power_mw | 4.00398, 1, 38.46 | 4.00427, 1, 33.07 |
| step_err_pct, settling and transistor run (%) | 13.36, 8.58 | 6.33, 10.25 |
| gain_ratio, settling and transistor run | 0.827, 0.895 | 0.915, 0.887 |

L3 and L4 ran while the machine carried a load average of 3 to 5 (L4's pump runs took 146 s for
three cycles a skew against L3's 135 s for four). Their sums of 41.6 and 41.2 CPU-minutes are above
the aim of about 35: the pump runs add 2.3 minutes, the settling run's 170 cycles 1.3 more than
140, and the tuning run read 319 s against 264 in L2 for the same deck. The pump runs now take
three cycles a skew (the charge of the second and third cycles agreed within 0.3 fC at tt).
L3 locked after 62 cycles and L4 after 64, so 140 cycles would still leave 70 or more held, and
would save about 100 s a corner.

## Settling run's step

Run H's settling deck at tt (170 cycles, 1.36 us) was run again by hand alone on this machine with
only its largest step changed, and read by the bench's own judgement (`measure.judge_lock` and
`measure.phase_errors`). A larger step resolves the reference and feedback edges at the detector
less finely, and the errors then scatter by more than the 25 ps lock tolerance.

| Largest step | Points | CPU s | Locked, lock time (us), held cycles | Last three errors (ps) |
|---|---|---|---|---|
| 40 ps (run H, under load) | 34466 | 591 | 1, 0.474, 111 | 8.69, 10.76, 11.77 |
| 60 ps | 23642 | 541 | 1, 0.298, 133 | 9.54, 11.24, 17.67 |
| 100 ps | 14619 | 384 | 0, 1.346, 2 | 31.90, 23.22, -7.44 |
| 200 ps | 5048 | 207 | 0, 0.754, 2 | 31.70, 0.08, 5.11 |

A pulse source into its own resistor, whose corners fall 0.25 ns before and 0.7 ns after each
reference edge, makes the simulator land on those times and restart with short steps there. With
it the run read worse, not better:

| Largest step, with the edge marks | Points | CPU s | Locked, lock time (us), held cycles | Last three errors (ps) |
|---|---|---|---|---|
| 100 ps | 19621 | 353 | 0, none, 0 | -22.25, -12.17, -31.76 |
| 200 ps | 14099 | 287 | 0, 1.354, 1 | -19.55, -31.03, -21.90 |

The errors settle 30 to 40 ps away from the 40 ps run's, so the pump's pulses themselves, and not
only their reading, need the finer step.

At 60 ps the run took more Newton iterations a point and saved little, and it read a lock time
0.18 us earlier than at 40 ps for the same circuit, so the step stays at 40 ps. The run's length
stays at 170 cycles, because the settling run at ff_cold in run H locked after 0.81 us (101
cycles), and 140 cycles would leave 39 held cycles against the 40 judged.

## The transistor pair

Runs P1 to P3 are `make loop CORNER=...` on the schematic at commit 4fbcd7b, one corner at a time,
with one or two other simulations on the machine (load average 2.5 to 5). Under signoff each bench
gets one core, so the two transistor runs and the settling run followed one another. Each figure
is ngspice's own analysis time, with the accepted time points beside it.

| Deck | P1, tt | P2, ss_hot | P3, ff_cold |
|---|---|---|---|
| loop_band (four codes) | 47.1 s, 5762 points | 41.6 s, 5316 points | 69.5 s, 6346 points |
| loop_tune | 105.3 s, 11384 points | 78.8 s, 10065 points | 148.5 s, 12451 points |
| loop_pilot | 102.5 s, 4314 points | 82.3 s, 3877 points | 157.0 s, 4857 points |
| lpf and loop_pump (four or eight skews) | 25.6 s | 51.1 s | 65.2 s |
| loop_settle | 184.7 s, 34373 points | 225.1 s, 34035 points | 191.5 s, 34732 points |
| loop_tran, plus run | 461.6 s, 24777 points | 460.7 s, 22940 points | 706.6 s, 28999 points |
| loop_tran, minus run | 471.2 s, 24105 points | 504.7 s, 22940 points | 703.6 s, 28510 points |
| Sum, CPU-minutes | 23.3 | 24.1 | 34.0 |

Each transistor run simulates about 113 ns: the ring's start and the dividers' release up to the
first feedback edge (8.5 to 9.3 ns), the three-cycle lead-in and the ten cycles after the step.
The pair costs about twice the single run of run J. The runs share their first 28 to 29 ns, which
is simulated twice, since ngspice can't continue one transient from a saved state.

F1 to F3 are the same bench with the new detector, F1 at commit c7ea635 and F2 and F3 at be35c68
(the pilot deck's detector starts cleared), again one corner at a time.
The accepted time points of each deck are within 2 % of P1 to P3's (the detector changed
between them), while the analysis time moved by up to 34 %. F3's tuning deck was held stopped for about 55
minutes while a whole signoff run had the machine, and its time is left out of the sum.

| Deck | F1, tt | F2, ss_hot | F3, ff_cold |
|---|---|---|---|
| loop_band (four codes) | 57.8 s, 5762 points | 48.1 s, 5316 points | 66.3 s, 6346 points |
| loop_tune | 104.6 s, 11384 points | 100.6 s, 10065 points | (3428.5 s), 12451 points |
| loop_pilot | 114.4 s, 4289 points | 84.6 s, 3877 points | 167.8 s, 4847 points |
| lpf and loop_pump (four or eight skews) | 29.0 s | 67.6 s | 82.5 s |
| loop_settle | 289.0 s, 34594 points | 263.2 s, 34093 points | 305.5 s, 35304 points |
| loop_tran, plus run | 577.1 s, 24846 points | 615.9 s, 22940 points | 957.4 s, 28992 points |
| loop_tran, minus run | 632.4 s, 24112 points | 583.7 s, 22940 points | 934.0 s, 28517 points |
| Sum, CPU-minutes | 30.1 | 29.4 | 41.9 without the tuning deck |

Over the three corners the bench took 81 CPU-minutes in P1 to P3 and about 104 in F1 to F3 (with
P3's tuning time in F3), against the 60 planned for it. The pair is 67 to 71 % of each corner.
