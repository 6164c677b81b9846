# Model bench run time

Each CPU figure is ngspice's own analysis time ("Total analysis time" in each deck's log), summed
over the decks of one step. Simulated time is the sum of the decks' transient stop times (the
operating-point and .ac decks count 0 ns). The runs of this round shared the 8 cores with up to
nine other ngspice runs, so their CPU seconds read higher than on a quiet machine, and the same
deck varied by up to 1.8 times between two of them (the divider: 202 s and 114 s at tt).

| Run | What ran | Schedule |
|---|---|---|
| G | The whole signoff run, alone on the machine (the CPU table of the whole run) | Before this round |
| G-tt | `make deck STEP=... CORNER=tt` for ring, pushing, divider and pump on run G's code, this round; the spur deck by hand with run G's Kvco and VTUNE load | Before this round |
| N | `make model CORNER=...` at tt, ss_hot and ff_cold, one after the other, this round | This round |

## CPU per step

| Step | G tt, ss_hot, ff_cold (s) | G-tt: ns, s, s/ns | N tt: ns, s, s/ns | N ss_hot: ns, s, s/ns | N ff_cold: ns, s, s/ns |
|---|---|---|---|---|---|
| ring | 973, 717, 1071 | 191.8, 950, 4.95 | 147.2, 689, 4.68 | SS_RING | FF_RING |
| pushing | 690, 632, 756 | 560.6, 601, 1.07 | 560.6, 616, 1.10 | SS_PUSH | FF_PUSH |
| divider | 162, 143, 146 | 256, 202, 0.79 | 256, 114, 0.45 | SS_DIV | FF_DIV |
| pump | 83, 78, 86 | 56000, 81, 0.0015 | 56000, 55, 0.0010 | SS_PUMP | FF_PUMP |
| spur | 66, 91, 91 | 88, 110, 1.25 | 72, 58, 0.81 | SS_SPUR | FF_SPUR |
| lpf | 0, 0, 0 | | 0 (.ac) | 0 | 0 |
| Sum, CPU-minutes | 32.9, 27.7, 35.8 | 32.4 | 25.5 | SS_SUM | FF_SUM |

Within the pushing step at tt (G-tt), the ring decks (push_ring: start probes, the quiet run, five
step runs and the two-tone run) took 493 s for 156.6 ns (3.15 s/ns), the paths 78 s for 320 ns,
the buffer 26 s for 84 ns and the .ac and operating points 3 s.

## Figures at tt beside run G

Run G's schedule rerun at tt (G-tt) gave every figure of run G. Each difference is set beside the
figure's resolution, taken as the largest change when the window of every reading of run G's
records moves 0.125 or 0.25 ns earlier. The pushing, pump and divider figures are the same to the
last digit, because their decks did not change.

| Figure | Run G | N | Difference | Resolution |
|---|---|---|---|---|
| cover_lo_ghz | 3.7037 | 3.7037 | 0 | 0.0005 |
| cover_hi_ghz | 4.461 | 4.4762 | +0.0152 | 0.0048 |
| overlap_frac, least | 0.753 | 0.753 | 0, largest change of one overlap 0.206 | 0.263 |
| band_freq_ghz | 4.4032 to 3.7487 | 4.407 to 3.7487 | at most 0.0038 (band 0) | 0.0028 |
| kvco_mhz_per_v | 268.5, 242.9 | 242.3, 204.8 | -26.2, -38.1 | 7.9 |
| kvco_flat_pct | 31.2, 29.1 | 27.6, 25.1 | -3.6, -4.0 | 11.9 |
| kvco_min_mhz_per_v | 158.8, 172.7 | 166.0, 165.6 | +7.2, -7.1 | 19.9 |
| core_ma | 2.851 | 2.892 | +0.041 | 0.003 |
| core_vmax_v | 1.402 | 1.397 | -0.005 | 0.002 |
| ring_swing_min_v | 0.261 | 0.261 | 0 | 0.003 |
| vtune_load_pf | 1.303 | 1.300 | -0.003 | |
| vtune_c_fast_pf, vtune_c_ch_pf, vtune_r_ch_kohm | 0.0155, 1.287, 2.462 | 0.0151, 1.285, 2.459 | -0.0004, -0.002, -0.003 | |
| div_margin | 1.83 | 1.832 | 0 | |
| spur_dbc | -78.19 | -79.03 | -0.84 | |
| bw_mhz | 2.949, 3.043 | 3.035, 3.197 | +0.086, +0.154 | |
| peaking_db | 1.484, 1.455 | 1.457, 1.411 | -0.027, -0.044 | |
| supply_jitter_ps | 18.831 | 18.337 | -0.494 | |
| lock_time_us | 192.72 | 192.208 | -0.51 | |

Kvco at lock moved by more than the window shift resolves. Runs that held band 9 for 20 ns and
then band 8 for 5 ns at each of the five levels gave 216.6 and 233.8 MHz/V for bands 9 and 8.
Run G's schedule read both bands 2.75 ns after bit 2 turned off and came 12 and 15 % high; the
present schedule reads band 9 in the first slot and band 8 after bit 0 alone, and comes within 6 %.
The bandwidth, peaking, supply jitter and spur follow Kvco. The core current falls with a time
constant of about 5 ns after the start (2.892 mA a core over the first slot's window, 2.779 mA at
20 ns), and is now read at band 9 in the first slot instead of 2.75 ns later. cover_hi_ghz and
band 0's frequency are read 1.5 ns after bit 3 turns off in both schedules, where run G's records
move by 10 to 25 MHz when the window moves 0.5 ns.

## Figures at ss_hot and ff_cold beside run G

FIGURES_OTHER

## Pushing, divider, pump and spur steps

These steps were cut as follows, and each was run before and after at tt on this machine while
other ngspice runs shared it. The before runs (P0) are `make deck STEP=pushing|divider|pump
CORNER=tt` on the code before the change. The spur step needs the ring step's Kvco and VTUNE load,
so its deck was run by hand through the step's own code with run N's values at tt (Kvco 242.3 and
204.8 MHz/V, 1.300 pF) and the pump's VMID of P0, before (P0) and after (P1). The after runs (P1)
are the same commands on the changed code. At ss_hot and ff_cold the spur deck ran with the tt
Kvco and load and the corner's own VMID from its P1 pump run, so only its CPU time is the corner's.

| Step | Change |
|---|---|
| pushing | The ring's two 25 and 50 MHz tones over 43 ns became one 50 MHz tone over 27 ns (window 6.5 to 26.5 ns), and the quiet run follows it. The band search stops at a band within 0.3 of a band step of 4.0 GHz. The reference sine of the paths deck starts at its trough, and the paths are read from 80 to 280 ns instead of 120 to 320 ns. The buffer runs one 50 MHz tone over 22 ns instead of two over 42 ns. |
| divider | 3.4 and 4.6 GHz instead of 3.4, 3.8, 4.2 and 4.6 GHz |
| pump | The transient's step limit is 10 ns instead of 5 ns |
| spur | The fit starts at 8 ns and covers four reference cycles, and the run stops at 40 ns instead of 72 ns |

| Step | P0 tt: ns, s | P1 tt: ns, s | P1 ss_hot: ns, s | P1 ff_cold: ns, s |
|---|---|---|---|---|
| pushing, ring decks | 156.6, 519.8 | 119.6, 438.4 | 127.1, 419.0 | 122.1, 657.5 |
| pushing, paths | 320, 73.7 | 280, 69.8 | 280, 70.0 | 280, 67.0 |
| pushing, buffer | 84, 24.6 | 44, 14.3 | 44, 13.6 | 44, 14.0 |
| pushing, .ac and operating points | 0, 4.7 | 0, 4.4 | 0, 1.3 | 0, 7.1 |
| pushing | 560.6, 622.8 | 443.6, 527.0 | 451.1, 503.9 | 446.1, 745.6 |
| divider | 256, 162.8 | 128, 82.7 | 128, 114.3 | 128, 123.3 |
| pump | 56000, 50.7 | 56000, 29.4 | 56000, 36.6 | 56000, 36.3 |
| spur | 72, 76.8 | 40, 38.4 | 40, 63.2 | 40, 62.5 |
| Sum, CPU-minutes | 15.2 | 11.3 | 12.0 | 16.1 |

The same deck took different times in these runs (the divider's 3.4 GHz deck 33 s at tt and 49
and 52 s at ss_hot and ff_cold). The pushing step stays at 500 to 750 s a corner, against about 150 s
aimed at. At every corner the prediction's worst over the band is its value at 50 MHz (29.71,
19.78 and 30.77 MHz/V at tt, ss_hot and ff_cold in P1), which is where the tone sits. Within it at tt, the five step runs take 209 s for 55.5 ns, the quiet and tone runs
196 s for 54 ns, the band probes 28 s and the paths 70 s. Each step run repeats the ring's 3.5 ns
start and 4.5 ns settle to read 3 ns, and the step's sensitivities moved by up to 3.5 MHz/V when
that read was cut to 2 ns, so the step runs were kept (see the failure notes).

### Figures at tt, before and after

The resolution is the change that a figure's own reading shows with the settings it already had:
the print step, the divider's amplitude grid, or the spread of the spur when its fit window moves.

| Figure | P0 | P1 | Difference | Resolution |
|---|---|---|---|---|
| vmidl_v, vmid_v, vmidh_v | 0.4157, 0.5447, 0.6445 | 0.4157, 0.5447, 0.6445 | under 1 uV | 0.0001 |
| icp_ua, codes 0 to 7 | 274.13, 318.68, 363.05, 407.67, 451.42, 496.05, 540.46, 585.09 | 274.13, 318.68, 363.06, 407.67, 451.42, 496.05, 540.46, 585.09 | at most 0.01 | 0.01 |
| icp_mismatch_pct, codes 0 to 7 | 0.127, 0.114, 0.105, 0.098, 0.094, 0.092, 0.093, 0.096 | 0.128, 0.115, 0.105, 0.099, 0.094, 0.093, 0.093, 0.096 | at most 0.001 | 0.001 |
| _sides, UP and DN at every code and level | | | at most 34 ppm, and the mismatch at any level at most 0.0034 points | |
| div_min_swing_mv | 71.4, 63.3, 60.7, 58.7 (3.4, 3.8, 4.2, 4.6 GHz) | 71.4, 58.7 (3.4, 4.6 GHz) | 0 at the frequencies kept, and the worst (71.4) is the same | about 17 (amplitude grid) |
| vtune_ripple_mv | 0.11542 | 0.11631 | +0.00089 | |
| spur_dbc | -79.03 | -78.96 | +0.07 | 0.8 dB: P0 reads -79.25 to -78.43 with fits of four or five cycles from 8 to 32 ns |
| pfd_reset_ps | 552.75 | 552.83 | +0.08 | |
| push_band, push_vtune_v | 9, 0.5447 | 9, 0.5447 | 0 (band 10 is no longer run) | |
| transfer_*_pct, sens_*_mhz_per_v, push_model_max_mhz_per_v | | | 0 (the same decks) | |
| push_osc_mhz_per_v | 35.02, 40.79 (25, 50 MHz) | 39.91 (50 MHz) | -0.88 at 50 MHz | 0.19 (P1) and 0.09 (P0) when the window moves 0.25 or 0.5 ns earlier |
| push_predict_mhz_per_v | 25.63, 29.71 | 29.71 | 0 at 50 MHz | |
| push_agree_pct | 30.7, 29.0 | 27.9 | -1.1 at 50 MHz | 0.4 |
| ref_ps_per_v (5, 25 MHz) | 313.02, 317.84 | 316.37, 316.23 | +3.35, -1.61 | 4.8 (P1, windows from 80, 100 and 120 ns) |
| fb_ps_per_v | 332.05, 327.62 | 330.82, 327.24 | -1.23, -0.38 | 1.2 |
| path_diff_ps_per_v | 19.32, 13.66 | 15.49, 16.11 | -3.83, +2.45 | 2.4 (P1); P0 read 25.0 and 49.8 at 5 MHz from 100 and 80 ns |
| buf_ps_per_v | 2.13, 2.43 (25, 50 MHz) | 2.48 (50 MHz) | +0.05 at 50 MHz | |
| _push: ring, paths, buffer | 40.79 MHz/V, 19.32 ps/V, 2.43 ps/V | 39.91 MHz/V, 16.11 ps/V, 2.48 ps/V | -0.88, -3.21, +0.05 | |

The paths' figures moved because the P0 deck's reference sine started at a zero crossing, and the
offset that it left on ref_buf's input coupling was still decaying at 120 ns. With the sine started
at its trough, the readings from 80, 100 and 120 ns agree within the resolution given. The supply
jitter that the loop model makes of `_push` was not run here, because it needs the ring step; it
follows the ring's and the paths' figures, which both fell.
