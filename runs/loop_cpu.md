# CPU time of the loop bench

Each figure is ngspice's own analysis time for one deck on one thread, as its log prints it with
`rusage time` (`measure.analysis_seconds`). The runs below were made with `make loop CORNER=...`
on the schematic, on this machine (8 cores) while other simulations shared it, with a load
average of 6 to 8. The same deck read 10 to 40 % apart between runs under that load (the
transistor run with xtrtol=7 took 49 ms a time point in one run and 72 ms in another), so the
figures are good to about a third. Run G ran alone on the machine.

## Seconds per simulated ns

| Run | Simulated | Run G, tt | This build, tt | This build, ff_cold |
|---|---|---|---|---|
| search (run G: scan of 16 bands) | 4 or 5 runs of 6.5 ns (run G: 2 of 24 ns) | 6.7 | 4.6 | FF_SEARCH_NS |
| tune | 50 ns | 4.7 | 5.2 | FF_TUNE_NS |
| pilot | 19 ns (run G: 27 ns) | 26.4 | 14.8 | FF_PILOT_NS |
| blocks (loop_pump) | 1 us at a 5 ns step | | 0.0012 | FF_PUMP_NS |
| tran | 89.5 ns | about 22 | 10.5 | FF_TRAN_NS |
| settle | 1.12 us (run G: 1.92 us) at a 40 ps step | 0.31 | 0.35 | FF_SETTLE_NS |

## CPU seconds of each step

| Step | Run G, tt | Run G, ss_hot | Run G, ff_cold | This build, tt | This build, ff_cold |
|---|---|---|---|---|---|
| search (run G: scan) | 323 | 279 | 395 | 120 | FF_SEARCH |
| tune | 236 | 223 | 296 | 260 | FF_TUNE |
| pilot | 714 | 488 | 969 | 280 | FF_PILOT |
| blocks (lpf and loop_pump) | | | | 1.2 | FF_BLOCKS |
| tran | 2031 | 1343 | 2636 | 941 | FF_TRAN |
| settle | 594 | 608 | 675 | 396 | FF_SETTLE |
| Sum, CPU-minutes | 65.0 | 49.0 | 82.9 | 33.3 | FF_SUM |

The aim of about 18 CPU-minutes a corner is missed. The transistor run is 47 % of the sum at tt by
itself: its 89.5 ns of the whole PLL need about 19300 time points at the 5 ps maximum step, which
is the least of 50 steps a 4 GHz cycle that a frequency reading needs.

## Bench runs

| Run | Corner | What changed | Figures | CPU |
|---|---|---|---|---|
| Scratch A (not committed) | tt | Run G's bench with `xtrtol=7` in the transistor deck only, reference lagging | Band 9, tuning lock 0.6251 V, pilot 4.00996 GHz (offset 9.96 MHz, pilot at trtol 1), trimmed 0.5806 V; errors -147.94, -143.75, -128.42, -108.64, -87.01, -65.68, -45.73, -27.20, -9.98, 6.01, 20.48 ps; tran_fout 3.99148 GHz | scan 207, tune 221, pilot 812, tran 1324 s (18352 points) |
| SCRATCH_B | | | | |
| L1 | tt | Every change of this build (bisection, xtrtol in pilot and transistor decks, pilot of one period, settling run of 140 cycles, reference leading, model from the corner's filter and pump, gain_ratio) | See below | search 120, tune 260, pilot 280, blocks 1.2, tran 941, settle 396 s: 33.3 CPU-minutes |
| L2 | ff_cold | As L1 | See below | FF_CPU |

L1 stopped with an error after its last deck: VTUNE's level before the first pump pulse was read
from the transistor run's record after it had been cut 2 ns before the first feedback edge. The
figures of L1 below come from its own decks' waveforms, read again by the corrected bench code
without simulating again. L2 ran with the corrected code.

| Figure | L1, tt | L2, ff_cold |
|---|---|---|
| Search readings (GHz) and band | 8: 4.02669, 9: 3.99140, 10: 3.94698, 12: 3.86432; band 9 | FF_SEARCH_READ |
| Tuned band, lock voltage of the tuning run (V), Kvco there (MHz/V) | 9, 0.6251, 223.8 | FF_TUNE_FIG |
| Pilot frequency (GHz), offset (MHz), trimmed lock voltage (V) | 4.00667, 6.67, 0.5953 | FF_PILOT_FIG |
| First divided period (PH0 cycles), reset release phase | 32, 0.286 | FF_PILOT_CYC |
| Pump at code 4 (uA), R1 (kohm), C1, C2, C3 (pF), R3 (kohm) | 451.73, 4.674, 75.02, 1.756, 0.102, 1.999 | FF_BLOCKS_FIG |
| Settling: locked, lock time (us), held cycles, final error (ps), final VTUNE (V) | 1, 0.266, 107, 5.8, 0.594 | FF_SETTLE_FIG |
| Transistor run errors (ps), first and after each cycle | 147.20, 138.09, 129.95, 119.20, 107.30, 95.91, 85.72, 76.49, 67.71, 59.14, 51.31 | FF_TRAN_ERR |
| tran_vtune_mv, tran_sign_ok | 18.87, 1 | FF_TRAN_SIGN |
| tran_fout_ghz, tran_order_ok, power_mw | 4.00472, 1, 33.14 | FF_TRAN_MISC |
| step_err_pct, settling and transistor run (%) | 6.65, 9.51 | FF_STEP |
| gain_ratio, settling and transistor run | 0.916, 0.901 | FF_GAIN |
