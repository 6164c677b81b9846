# Model bench run time

Each CPU figure is ngspice's own analysis time ("Total analysis time" in each deck's log), summed
over the decks of one step. Simulated time is the sum of the decks' transient stop times (the
operating-point and .ac decks count 0 ns). The runs of commits b1cd0d8 and 4f6ac03, made before the
regulated rail, shared the 8 cores with up to
nine other ngspice runs, so their CPU seconds read higher than on a quiet machine, and the same
decks varied by up to 1.8 times between two runs (the divider at tt: 202 s and 114 s).

| Run | What ran | Ring step's chains |
|---|---|---|
| G | The whole signoff run, alone on the machine (the CPU table of the whole run) | 15, 14, 12, 8, 0; 13, 9, 1; 11, 10, 2; 7, 6, 4; 5; 3 |
| G-tt | `make deck STEP=...` at tt for ring, pushing, divider and pump on run G's code; the spur deck by hand with run G's Kvco and VTUNE load | As run G |
| A | `make model` at tt and ss_hot | 9, 8, 0; 7, 6, 4; 11, 10, 2; 15, 14, 12; 13, 5, 1; 3 |
| B | `make model` at ff_cold, stopped after the pushing and pump steps | 15, 14, 10, 2; 13, 12, 4; 11, 3, 1, 0; 9, 8; 7, 6; 5 |
| N | `make deck STEP=ring` at tt, ss_hot and ff_cold, the code as committed | 15, 14; 13, 12, 4; 11, 10, 2; 9, 8; 7, 6; 5; 3, 1, 0 |
| R0 | `make deck STEP=ring` at tt on run N's code, while other runs shared the machine | As N |
| R1 | The same at tt, ff_cold and ss_hot with the later slots of the last section | As N |

Only the ring step's chains differ between A, B and N. The pushing, divider and pump decks are
those of run G, so their figures are run G's to the last digit, and the spur deck differs from run
G's only in its length (72 ns instead of 88).

## CPU per step

Each entry is simulated ns, CPU seconds and CPU seconds a simulated ns.

| Step | G: CPU s at tt, ss_hot, ff_cold | G-tt | tt, commit 4f6ac03 | ss_hot, commit 4f6ac03 | ff_cold, commit 4f6ac03 |
|---|---|---|---|---|---|
| ring | 973, 717, 1071 | 191.8, 950, 4.95 | 150.9, 748, 4.95 | 150.9, 629, 4.16 | 164.7, 959, 5.82 |
| pushing | 690, 632, 756 | 560.6, 601, 1.07 | A: 560.6, 616, 1.10 | A: 563.1, 549, 0.97 | B: 558.1, 740, 1.33 |
| divider | 162, 143, 146 | 256, 202, 0.79 | A: 256, 114, 0.45 | A: 256, 144, 0.56 | not run |
| pump | 83, 78, 86 | 56000, 81, 0.0015 | A: 56000, 55, 0.0010 | A: 56000, 56, 0.0010 | B: 56000, 66, 0.0012 |
| spur | 66, 91, 91 | 88, 110, 1.25 | A: 72, 58, 0.81 | A: 72, 90, 1.24 | not run |
| Sum, CPU-minutes | 32.9, 27.7, 35.8 | 32.4 | 26.5 | 24.5 | about 33 (divider and spur from run G) |

Within the pushing step at tt (G-tt), the ring decks (push_ring: the band probes, the quiet run,
five step runs and the two-tone run) took 493 s for 156.6 ns (3.15 s a ns), the paths 78 s for
320 ns, the buffer 26 s for 84 ns and the .ac and operating points 3 s. The quiet run and the
two-tone run are 43 ns each, because the tone fit needs nine tenths of a period of 25 MHz.

## Ring figures beside run G

Each difference at tt is set beside the figure's resolution, taken as the largest change when the
window of every reading of run G's records moves 0.125 or 0.25 ns earlier.

| Figure at tt | Run G | N | Difference | Resolution |
|---|---|---|---|---|
| cover_lo_ghz | 3.7037 | 3.7037 | 0 | 0.0005 |
| cover_hi_ghz | 4.461 | 4.4702 | +0.0092 | 0.0048 |
| overlap_frac, least | 0.753 | 0.674 | -0.079 | 0.263 |
| overlap_frac, largest change | 1.598 (bands 0 and 1) | 1.962 | +0.364 | 0.263 |
| band_freq_ghz, largest change | 4.3596 (band 1) | 4.3652 | +0.0055 | 0.0028 |
| kvco_mhz_per_v | 268.5, 242.9 | 242.3, 204.8 | -26.2, -38.1 | 7.9 |
| kvco_flat_pct | 31.2, 29.1 | 27.6, 25.1 | -3.6, -4.0 | 11.9 |
| kvco_min_mhz_per_v | 158.8, 172.7 | 166.0, 165.6 | +7.2, -7.1 | 19.9 |
| core_ma | 2.851 | 2.892 | +0.041 | 0.003 |
| core_vmax_v | 1.402 | 1.394 | -0.008 | 0.002 |
| ring_swing_min_v | 0.261 | 0.261 | 0 | 0.003 |
| vtune_load_pf | 1.303 | 1.300 | -0.003 | 0.001 (10 against 16 ns on run G's record) |
| vtune_c_fast_pf, vtune_c_ch_pf, vtune_r_ch_kohm | 0.0155, 1.287, 2.462 | 0.0151, 1.285, 2.459 | -0.0004, -0.002, -0.003 | 0.0003, 0, 0.003 (the same) |

Bands 0 and 1 are now read after bit 0 and bit 1 instead of 1.5 ns after bit 3 turned off, which
moves cover_hi_ghz, band 1's frequency and their overlap. Band 0's largest core voltage, read in
the same slot, fell by 8 mV.

| Figure at ff_cold | Run G | N | Difference |
|---|---|---|---|
| cover_lo_ghz | 3.8233 | 3.8233 | 0 |
| cover_hi_ghz | 4.5597 | 4.5681 | +0.0084 |
| overlap_frac, least | 0.646 | 0.615 | -0.031 |
| overlap_frac, largest change | 2.554 (bands 8 and 9) | 1.821 | -0.733 |
| kvco_mhz_per_v (bands 11, 12) | 206, 175 | 205.5, 172.7 | about 0, -2.3 |
| kvco_flat_pct, kvco_min_mhz_per_v | | 9.9, 17.3; 179.0, 168.0 | |
| core_ma | 3.21 | 3.208 | 0 |
| core_vmax_v | 1.535 | 1.526 | -0.009 |
| ring_swing_min_v, vtune_load_pf, vtune_r_ch_kohm | | 0.338, 1.209, 2.205 | |

At ff_cold band 11 and the load step are read as in run G. Band 12 now follows bit 0 instead of
bit 1, and bands 8 and 9, read 1.5 ns after bit 2 turned off in run G, are now read first and
after bit 0, which moves their overlap by 0.73 of a step.

| Figure at ss_hot | Run G | N | Difference |
|---|---|---|---|
| cover_lo_ghz | 3.6129 | 3.6129 | 0 |
| cover_hi_ghz | 4.3723 | 4.3726 | +0.0003 |
| overlap_frac, least | 0.788 | 0.733 | -0.055 |
| overlap_frac, largest change | 1.122 (bands 1 and 2) | 0.899 | -0.223 |
| kvco_mhz_per_v (bands 6, 7) | 266, 211 | 266.1, 210.8 | 0 |
| kvco_flat_pct, kvco_min_mhz_per_v | | 31.4, 33.6; 158.5, 151.9 | |
| core_ma | 2.60 | 2.600 | 0 |
| core_vmax_v | 1.290 | 1.287 | -0.003 |
| ring_swing_min_v, vtune_load_pf, vtune_r_ch_kohm | | 0.178, 1.377, 2.746 | |

At ss_hot the reaching bands 6 and 7, the core current and the load step are read exactly as in
run G.

Kvco at lock at tt moved by more than the window shift resolves. Runs that held band 9 for 20 ns
and then band 8 for 5 ns at each of the five levels gave 216.6 and 233.8 MHz/V for bands 9 and 8.
Run G's schedule read both bands 2.75 ns after bit 2 turned off and came 12 and 15 % high; the
present schedule reads band 9 in the first slot and band 8 after bit 0 alone, and comes within 6 %.
The core current falls with a time constant of about 5 ns after the start (2.892 mA a core over
the first slot's window, 2.779 mA at 20 ns, tt band 9), and at tt it is now read at band 9 in the
first slot instead of 2.75 ns later.

## Loop figures of run A beside run G

Run A's loop model ran on the first six chains, whose readings of the reaching bands at tt are
those of N, and whose third reaching band at ss_hot (5, read after bit 3) N no longer has. The
loop model, spur and cold start were not run on N's ring figures.

| Figure | tt: G, A | ss_hot: G, A |
|---|---|---|
| bw_mhz | 2.949, 3.043; 3.035, 3.197 | 3.256, 3.635; 3.108, 3.257, 3.636 |
| peaking_db | 1.484, 1.455; 1.457, 1.411 | 1.222, 1.149; 1.256, 1.223, 1.150 |
| supply_jitter_ps | 18.831; 18.337 | 13.124; 13.683 |
| spur_dbc | -78.19; -79.03 | -76.82; -77.05 |
| lock_time_us | 192.72; 192.208 | 192.208; 192.208 |
| div_margin | 1.83; 1.832 | 1.08; 1.082 |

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

## Ring step: later slots by the change that starts them

The ring step's later slots now last 2.0 ns when only bit 0 turned off at their start and 2.25 ns
after any other change, instead of 2.75 ns, and the VTUNE load step is recorded for 6 ns instead of
10 ns. The first slot (4.5 ns), the seven chains, the inner runs, the 1.25 ns reading windows and
the load step's 5 ns wait are unchanged. R0 is `make deck STEP=ring CORNER=tt` on the code before
the change, and R1 the same command on the changed code at tt, ff_cold and ss_hot. Four to six
other ngspice runs shared the machine during both, and one deck's CPU time ranged from 4.5 to 10 s
a simulated ns (at tt R0's 0.80 V decks 6.4 to 10, R1's 4.5 to 6.5), so the simulated time is the
firmer measure of the change.

| Corner | Before: ns, CPU s | R1: ns, CPU s | Simulated time |
|---|---|---|---|
| tt | R0: 150.95, 1021.0 (run H 1091, run N 748) | 132.70, 780.6 | -12.1 % |
| ff_cold | run N: 164.7, 959 (run H 1302) | 146.50, 975.0 | -11.1 % |
| ss_hot | run N: 150.9, 629 (run H 931) | 132.70, 612.8 | -12.1 % |

Scaled by simulated time from run N, the step would take about 660, 850 and 550 CPU seconds at
tt, ff_cold and ss_hot on a machine as loaded as in run N. The aim of 450 CPU seconds at tt is
missed, for the reasons under "Levers measured" below.

| VTUNE | Codes | R0 tt: ns, CPU s | R1 tt: ns, CPU s |
|---|---|---|---|
| 0.30 V | 3, 1, 0 | 10.10, 58.5 | 8.85, 51.3 |
| 0.30 V | 5 | 4.60, 26.4 | 4.60, 25.3 |
| 0.30 V | 7, 6 | 7.35, 37.3 | 6.60, 35.5 |
| 0.30 V | 9, 8 | 7.35, 45.2 | 6.60, 40.7 |
| 0.30 V | 11, 10, 2 | 10.10, 53.2 | 8.85, 59.2 |
| 0.30 V | 13, 12, 4 | 10.10, 59.3 | 8.85, 53.8 |
| 0.30 V | 15, 14 | 7.35, 43.0 | 6.60, 36.8 |
| 0.40 V | 9, 8 | 7.35, 42.5 | 6.60, 36.4 |
| 0.55 V | 9, 8 and the load step | 22.35, 148.4 | 17.60, 101.0 |
| 0.65 V | 9, 8 | 7.35, 51.7 | 6.60, 43.2 |
| 0.80 V | 3, 1, 0 | 10.10, 89.1 | 8.85, 55.8 |
| 0.80 V | 5 | 4.60, 46.0 | 4.60, 27.6 |
| 0.80 V | 7, 6 | 7.35, 63.5 | 6.60, 35.9 |
| 0.80 V | 9, 8 | 7.35, 61.6 | 6.60, 29.6 |
| 0.80 V | 11, 10, 2 | 10.10, 77.9 | 8.85, 54.0 |
| 0.80 V | 13, 12, 4 | 10.10, 70.9 | 8.85, 51.7 |
| 0.80 V | 15, 14 | 7.35, 46.7 | 6.60, 42.8 |
| Sum | | 150.95, 1021.0 | 132.70, 780.6 |

| VTUNE | Codes | R1 ff_cold: ns, CPU s | R1 ss_hot: ns, CPU s |
|---|---|---|---|
| 0.30 V | 3, 1, 0 | 8.85, 59.3 | 8.85, 39.6 |
| 0.30 V | 5 | 4.60, 34.2 | 4.60, 18.3 |
| 0.30 V | 7, 6 | 6.60, 43.6 | 6.60, 29.4 |
| 0.30 V | 9, 8 | 6.60, 40.7 | 6.60, 28.6 |
| 0.30 V | 11, 10, 2 | 8.85, 68.0 | 8.85, 38.7 |
| 0.30 V | 13, 12, 4 | 8.85, 57.3 | 8.85, 38.9 |
| 0.30 V | 15, 14 | 6.60, 42.1 | 6.60, 31.5 |
| 0.40 V | 7, 6 |  | 6.60, 33.1 |
| 0.40 V | 11 | 4.60, 29.7 |  |
| 0.40 V | 13, 12 | 6.60, 41.9 |  |
| 0.55 V | 7, 6 and the load step |  | 17.60, 82.2 |
| 0.55 V | 11 and the load step | 15.60, 99.8 |  |
| 0.55 V | 13, 12 | 6.60, 43.1 |  |
| 0.65 V | 7, 6 |  | 6.60, 27.5 |
| 0.65 V | 11 | 4.60, 32.4 |  |
| 0.65 V | 13, 12 | 6.60, 41.4 |  |
| 0.80 V | 3, 1, 0 | 8.85, 63.3 | 8.85, 47.2 |
| 0.80 V | 5 | 4.60, 32.2 | 4.60, 25.0 |
| 0.80 V | 7, 6 | 6.60, 48.1 | 6.60, 32.6 |
| 0.80 V | 9, 8 | 6.60, 34.3 | 6.60, 31.7 |
| 0.80 V | 11, 10, 2 | 8.85, 67.4 | 8.85, 39.0 |
| 0.80 V | 13, 12, 4 | 8.85, 52.2 | 8.85, 40.9 |
| 0.80 V | 15, 14 | 6.60, 44.1 | 6.60, 28.7 |
| Sum | | 146.50, 975.0 | 132.70, 612.8 |

### Figures, before and after

The resolution is the largest change of a figure when every window of R1's records moves 0.125 or
0.25 ns earlier, and for the load figures the change between fits over 6 and 10 ns of R0's record.
The held values are from runs that hold the band: at tt the 20 ns runs in the design notes of the
oscillator, at ff_cold copies of R1's 13, 12 deck at each of the five levels with band 12 held to
16.5 ns, read from 14.5 to 16.5 ns. The before figures at ff_cold and ss_hot are run N's, which are
also run H's.

| Figure at tt | R0 | R1 | Difference | Resolution | Held |
|---|---|---|---|---|---|
| cover_lo_ghz | 3.7037 | 3.7037 | 0 | 0.0005 | |
| cover_hi_ghz | 4.4702 | 4.4726 | +0.0024 | 0.0015 | |
| overlap_frac, least (bands 3 and 4) | 0.674 | 0.614 | -0.060 | 0.502 | |
| overlap_frac, largest change (bands 8 and 9) | 1.835 | 2.049 | +0.214 | 0.502 | |
| band_freq_ghz, largest change (bands 2 and 8) | 4.3049, 4.0224 | 4.3011, 4.0186 | -0.0038 | 0.0028 | |
| kvco_mhz_per_v (bands 8, 9) | 242.3, 204.8 | 229.8, 204.8 | -12.5, 0 | 10.7 | 233.8, 216.6 |
| kvco_flat_pct | 27.6, 25.1 | 21.8, 25.1 | -5.8, 0 | 4.4 | |
| kvco_min_mhz_per_v | 166.0, 165.6 | 179.1, 165.6 | +13.1, 0 | 2.8 | 180.0, 176.0 |
| core_ma | 2.892 | 2.892 | 0 | 0.001 | |
| core_vmax_v | 1.394 | 1.397 | +0.003 | 0.002 | |
| ring_swing_min_v | 0.261 | 0.261 | 0 | 0.003 | |
| vtune_load_pf | 1.300 | 1.297 | -0.003 | 0.001 | |
| vtune_c_fast_pf, vtune_c_ch_pf, vtune_r_ch_kohm | 0.0151, 1.285, 2.459 | 0.0146, 1.282, 2.453 | -0.0005, -0.003, -0.006 | 0.0004, 0.001, 0.007 | |

| Figure at ff_cold | Run N | R1 | Difference | Resolution | Held |
|---|---|---|---|---|---|
| cover_lo_ghz | 3.8233 | 3.8233 | 0 | 0.0004 | |
| cover_hi_ghz | 4.5681 | 4.5713 | +0.0032 | 0.0018 | |
| overlap_frac, least | 0.615 | 0.785 | +0.170 | 0.359 | |
| kvco_mhz_per_v (bands 11, 12) | 205.5, 172.7 | 205.5, 159.1 | 0, -13.6 | 9.3 | band 12: 165.5 |
| kvco_flat_pct | 9.9, 17.3 | 9.9, 12.1 | 0, -5.2 | 11.4 | band 12: 18.7 |
| kvco_min_mhz_per_v | 179.0, 168.0 | 179.0, 159.1 | 0, -8.9 | 22.6 | band 12: 164.0 |
| core_ma | 3.208 | 3.208 | 0 | 0.002 | |
| core_vmax_v | 1.526 | 1.531 | +0.005 | 0.001 | |
| ring_swing_min_v | 0.338 | 0.338 | 0 | 0 | |
| vtune_load_pf, vtune_r_ch_kohm | 1.209, 2.205 | 1.208, 2.198 | -0.001, -0.007 | | |

| Figure at ss_hot | Run N | R1 | Difference | Resolution |
|---|---|---|---|---|
| cover_lo_ghz | 3.6129 | 3.6129 | 0 | 0.0048 |
| cover_hi_ghz | 4.3726 | 4.3735 | +0.0009 | 0.0005 |
| overlap_frac, least | 0.733 | 0.788 | +0.055 | 0.429 |
| kvco_mhz_per_v (bands 6, 7) | 266.1, 210.8 | 262.4, 210.8 | -3.7, 0 | 8.8 |
| kvco_flat_pct | 31.4, 33.6 | 31.1, 33.6 | -0.3, 0 | 2.4 |
| kvco_min_mhz_per_v | 158.5, 151.9 | 166.1, 151.9 | +7.6, 0 | 3.6 |
| core_ma | 2.600 | 2.600 | 0 | |
| core_vmax_v | 1.287 | 1.289 | +0.002 | 0 |
| ring_swing_min_v | 0.178 | 0.178 | 0 | |
| vtune_load_pf, vtune_r_ch_kohm | 1.377, 2.746 | 1.375, 2.742 | -0.002, -0.004 | |

Only the bands read after bit 0 alone (the even bands, among them bands 6, 8 and 12, which reach
4.0 GHz) and the codes read after another change (4, 2 and 1) moved. Every row the step feeds stays
met at the three corners (cover_low, cover_high, band_overlap and core_stress). The Kvco of the
even reaching bands moved by more than its resolution at tt and ff_cold, and it moved toward the
held runs at tt (229.8 against 233.8, before 242.3) and by as much the other way at ff_cold (159.1
against 165.5, before 172.7). In the ff_cold runs with band 12 held, the old and new windows read
the band 2.2 and -1.3 MHz from the held value at 0.55 V and 2.8 and -4.5 MHz at 0.80 V, and the
lock point lies at 0.704 V on the old curve, 0.745 V on the new and 0.719 V on the held one. The loop model, spur step and cold start were not run
on R1's figures.

### Levers measured

| Lever | What was run or read | Finding | Kept |
|---|---|---|---|
| First slot shorter than 4.5 ns | R0's records read again with the first window ending 3.0 to 4.5 ns; band 9 held 16.5 ns at 0.55 V (a copy of the deck, tt); whole steps M and X at tt | The start sets off a ripple of swing and frequency with a period of about 2.7 ns that dies out over some 6 ns. Band 9 held settles at 3.9847 GHz; the window ending at 4.5 ns reads 1.8 MHz above it, the one ending at 3.0 ns 21.3 MHz above it. Band 9's Kvco at lock reads 187 to 223 MHz/V as the window's end moves from 3.0 to 4.5 ns. M (first slot 4.0 ns, 124.2 ns, 780.6 CPU s) read band 9 at 191.6 MHz/V, 11.5 % below the held 216.6. X (first slot 3.0 ns and 1.0 ns windows, bit-0 slots 1.25 ns, other slots 2.0 ns: 94.45 ns, 593.6 CPU s) read the bands read first 11 to 19 MHz high and put band 14 only 10 MHz above band 15 at VMID | No |
| Slots after bit 0 alone | R0's records with the window ending 1.25 to 2.75 ns after the change; band 9 then band 8 at 0.55 V held to 16.5 ns (tt) | Band 8's Kvco reads 211 to 246 MHz/V as the window's end moves from 1.25 to 2.75 ns, and 229.8 at 2.0 ns. Band 8 held settles at 4.0201 GHz, read 0.2 MHz below that by the window ending 2.0 ns after the change and 3.6 MHz above by the one ending at 2.75 ns | 2.0 ns |
| Slots after other changes | R0's records with the window ending 1.5 to 2.75 ns after the change | Ending at 2.25 ns, band readings move by at most 2.0 MHz and overlaps by 0.25 step. Ending at 1.5 ns, band 2 at 0.80 V fails the growth check | 2.25 ns |
| Fewer chains | R0's records after a change of bit 1 or 3 | The frequency swings over 4.298 to 4.314 GHz after 3 turns to 1, and 4.130 to 4.151 GHz after 12 turns to 4, over the whole 2.75 ns slot, as after the start | Seven chains |
| Inner runs without chain prefixes | The chains | At tt and ss_hot the inner runs (9, 8 and 7, 6) hold no prefix. At ff_cold band 12 follows 13 in its end runs, and an inner run of 12 alone would read it in the first slot, on the start's ripple | Not run |
| Shorter load record | R0's load step fitted over 5 to 10 ns; a copy of the 9, 8 deck at 0.55 V (tt) with the step 2 ns after the last slot | Over 6 ns the load is 0.001 pF lower and R_ch 0.007 kohm lower than over 10 ns. With a 2 ns wait, 7.5 ns after the kick, the load read 1.280 pF against 1.300 pF | 6 ns record, 5 ns wait |

With seventeen runs from rest at tt (twenty at ff_cold), each starting with a 4.5 ns slot, the
start slots alone take 76.5 ns at tt, 58 % of the step, and the step can't fall much below about
120 ns without a first slot shorter than the start's ripple allows. At the 5 to 6 CPU seconds a
simulated ns of this machine, 450 CPU seconds at tt needs about 80 ns, and so a start that does
not set off the ripple, fewer runs from rest or fewer points on the curves.

## Pushing step: band probes

The band probes of the pushing step now start the ring as the ring step does, with a 50 ps pulse
across every tank, each core 31 ps after the one before, and run 3 ns read from 1.5 to 2.9 ns
instead of 5 ns read from 3.5 to 4.9 ns. Every other deck of the step is unchanged, so the step
and tone runs keep the kick into one tank and their windows. The step simulates 439.6 ns at tt
instead of 443.6 and 440.1 at ff_cold instead of 446.1, and at ss_hot it now measures band 7
instead of band 9 (444.6 ns instead of 451.1).

| Run | What ran |
|---|---|
| B0 | `make deck STEP=pushing` on the code before the change: tt in this worktree, ff_cold and ss_hot from an export of the same commit |
| K | A trial on which every ring run started from the four tanks, the tone was read from 4 to 24 ns, the quiet and tone runs stopped at 24.5 ns and the probes ran as now: `make deck STEP=pushing` at tt and ff_cold |
| S | The change as committed: `make deck STEP=pushing` at tt, ss_hot and ff_cold |
| Single decks | Copies of B0's and K's ring decks run with ngspice: step runs held for 20 ns (K's start, ff_cold, all five; both starts, tt, channel only), a quiet and a tone run held for 47 ns (B0's start, tt), the paths deck at 20 and 40 ps steps (tt), and bands 8 and 9 at ss_hot and 11 at ff_cold held for 12 to 14 ns (B0's start) |

The machine was shared with other ngspice runs, and the same deck took up to 28 % longer in
one run than in another (push_base at tt: 113.9 s in B0, 88.7 s in S), so the simulated time is
the measure of the change.

### CPU per deck

Each entry is simulated ns and CPU seconds. The step runs stop 0.1 ns after their window, which
starts 4.5 ns after the ring has started.

| Deck | B0 tt | K tt | S tt | B0 ff_cold | K ff_cold | S ff_cold | B0 ss_hot | S ss_hot |
|---|---|---|---|---|---|---|---|---|
| push_band_* (probes) | 8, 9: 10, 42.7 | 8, 9: 6, 31.8 | 8, 9: 6, 25.8 | 8, 11, 12: 15, 77.0 | 8, 11, 12: 9, 52.7 | 8, 11, 12: 9, 49.4 | 8, 9: 10, 28.0 | 8, 7: 6, 18.5 |
| push_bias_* (.op, .ac) | 0, 6.4 | 0, 6.8 | 0, 5.9 | 0, 10.6 | 0, 8.2 | 0, 7.3 | 0, 1.2 | 0, 1.0 |
| push_op_* (four) | 0.08, 6.0 | 0.08, 6.4 | 0.08, 5.7 | 0.08, 7.4 | 0.08, 6.7 | 0.08, 6.5 | 0.08, 2.0 | 0.08, 2.0 |
| push_base | 27, 113.9 | 24.5, 116.8 | 27, 88.7 | 27, 136.9 | 24.5, 134.0 | 27, 117.7 | 27, 91.9 | 27, 84.5 |
| push_step_* (five) | 55.5, 240.4 | 43, 203.1 | 55.5, 199.2 | 53, 272.9 | 43, 207.8 | 53, 238.9 | 63, 173.3 | 60.5, 195.4 |
| push_sine | 27, 135.7 | 24.5, 109.9 | 27, 112.1 | 27, 136.1 | 24.5, 100.3 | 27, 123.7 | 27, 88.5 | 27, 99.6 |
| push_paths | 280, 82.9 | 280, 66.7 | 280, 63.5 | 280, 78.5 | 280, 64.6 | 280, 59.8 | 280, 64.0 | 280, 61.5 |
| push_buffer, push_buffer_quiet | 44, 16.1 | 44, 13.3 | 44, 12.7 | 44, 14.2 | 44, 12.3 | 44, 9.7 | 44, 14.0 | 44, 12.9 |
| Step | 443.6, 644.1 | 422.1, 554.9 | 439.6, 513.7 | 446.1, 733.6 | 425.1, 586.7 | 440.1, 613.0 | 451.1, 462.9 | 444.6, 475.1 |

The ring decks of S are B0's, except that the probes save 2 ns each (4 ns at tt, 6 ns at ff_cold,
about 15 to 25 s). At ss_hot the band moved from 9 to 7 (below), whose ring starts 0.5 ns sooner.

### Figures

At tt and ff_cold the probes chose the same bands as before (9 and 12), so every figure of S is
B0's to the last digit. At ss_hot B0's probes were read before the ring had started: its one-tank
start reaches 90 % of the swing at 5.0 ns there, and the probes read band 8 at 4.017 GHz and band
9 at 3.986 GHz. Held for 12 ns, bands 8 and 9 settle at 3.943 and 3.907 GHz at VMID. S's probes
read band 7 at 4.013 and band 8 at 3.958 GHz, and band 7 settles at 3.997 GHz in S's quiet run, so
the step now measures the band nearest 4.0 GHz, one of the two that the ring step finds reaching
it at ss_hot (6 and 7). The paths and the buffer do not depend on the band.

| Figure at ss_hot | B0 (band 9) | S (band 7) |
|---|---|---|
| push_band, push_vtune_v | 9, 0.5881 | 7, 0.5881 |
| transfer_vvar_pct, transfer_vg2_pct, transfer_vmid_pct, transfer_tail_pct, transfer_ib_vco_pct | 2.47, 4.59, 17.86, 4.69, 16.12 | the same |
| sens_vdd_mhz_per_v | 1.9 | 5.8 |
| sens_vvar_mhz_per_v | -207.6 | -215.8 |
| sens_vg2_mhz_per_v | 10.3 | 6.1 |
| sens_tail_mhz_per_v | 252.3 | 263.2 |
| sens_channel_mhz_per_v | 225.8 | 235.0 |
| push_osc_mhz_per_v | 31.33 | 28.31 |
| push_predict_mhz_per_v, push_model_max_mhz_per_v | 19.78 | 24.49 |
| push_agree_pct | 37.4 | 46.8 |
| ref_ps_per_v, fb_ps_per_v, path_diff_ps_per_v, buf_ps_per_v | 427.06, 433.22; 423.7, 424.88; 3.61, 9.3; 2.94 | the same |
| _push: ring, paths, buffer | 31.33 MHz/V, 9.3 ps/V, 2.94 ps/V | 28.31 MHz/V, 9.3 ps/V, 2.94 ps/V |
| supply_jitter_ps (loop model) | 13.261 (run H) | 12.01 (`make model CORNER=ss_hot` on S) |

Every other row of that `make model CORNER=ss_hot` run reads as in run H (cover 3.6129 and 4.3726
GHz, least overlap 0.733, bandwidth 3.256 and 3.635 MHz, peaking 1.222 and 1.149 dB, spur -76.07
dBc, cold start 192.848 us, core stress 1.287 V). The supply jitter falls because the ring's figure
in `_push` is the tone's (28.31 MHz/V at band 7 against 31.33 at band 9), and the band is a
correction of the probes, not of a reading's window.

At ff_cold the probes of both B0 and S choose band 12, which settles at 3.968 GHz at VMID, while
band 11 settles at 4.018 GHz (held for 14 ns) and lies nearer. The probes read every band 11 to 22
MHz above its settled frequency at ff_cold and tt (band 12 at 3.979 in B0 and 3.990 in S, band 9
at tt at 4.008 and 4.009 against 3.991), which moves the choice at ff_cold. This was not changed.

### The trial K and its figures

K started every ring run from the four tanks and read everything 2.5 ns earlier, which cut 21 ns
of ring runs at tt. The resolution is the largest change when each window of the same run moves
0.25 or 0.5 ns earlier.

| Figure | B0 tt | K tt | Resolution (B0, K) | B0 ff_cold | K ff_cold | Resolution (B0, K) |
|---|---|---|---|---|---|---|
| sens_vdd_mhz_per_v | 16.9 | 17.8 | 0.8, 0.8 | 13.2 | 23.1 | 0.4, 0.7 |
| sens_vvar_mhz_per_v | -211.6 | -212.3 | 0.9, 1.0 | -178.1 | -168.0 | 0.5, 3.0 |
| sens_vg2_mhz_per_v | -7.5 | -7.5 | 1.7, 2.5 | -9.2 | -12.2 | 3.1, 1.0 |
| sens_tail_mhz_per_v | 352.5 | 345.1 | 3.4, 9.2 | 308.5 | 293.6 | 23.5, 8.1 |
| sens_channel_mhz_per_v | 217.5 | 229.4 | 0.4, 1.3 | 204.2 | 212.8 | 2.0, 1.8 |
| push_osc_mhz_per_v | 39.91 | 40.64 | 0.19, 0.04 | 26.18 | 27.0 | 0.87, 0.09 |
| push_predict_mhz_per_v, push_model_max_mhz_per_v | 29.71 | 35.52 | 0.99, 0.77 | 30.77 | 47.6 | 1.60, 2.79 |
| push_agree_pct | 27.9 | 13.3 | 2.0, 1.8 | 22.9 | 77.2 | 6.5, 10.7 |

The prediction moved by far more than its window resolution, and at ff_cold it sets the ring
figure of `_push`, so K would have raised the supply jitter there by about half. Held longer, the
reading does not settle within the step's budget: over 3 ns windows from 5.5 to 19 ns of K's step
runs held for 20 ns at ff_cold the prediction read 47.6, 34.9, 45.4, 44.6, 31.3 and 44.5 MHz/V, and
38.0 over 12 to 19 ns, while the tail sensitivity rose from 294 to 397 MHz/V. At tt, the channel
step's frequency shift per volt read 216 (B0's start, 8 to 11 ns) and 229 (K's start, 5.5 to 8.5
ns) against 223 and 224 at 15 to 19 ns with either start. B0's quiet and tone runs held for 47 ns
at tt gave the tone 41.32, 41.72, 41.33, 42.49 and 42.19 MHz/V from windows starting at 10, 14, 18,
22 and 26 ns, against 39.91 from 6.5 ns. K was therefore not kept.

### Levers measured and not taken

| Lever | Measured | Outcome |
|---|---|---|
| Four-tank start and earlier windows on every ring run (K) | 21 ns less at tt, about 90 s; the prediction moved from 30.8 to 47.6 MHz/V at ff_cold | Not kept (above) |
| Step runs read earlier with B0's start (window 1 to 3 ns earlier, same runs) | sens_tail_mhz_per_v 342 to 299 against 352.5 at tt, the prediction 29.1 to 34.0 against 29.7 | Not kept |
| Tone fitted without the quiet run, against a grid through its own edges | 67 to 3400 MHz/V against 39.9 at tt | The quiet run stays the tone's reference |
| Tone window of 19 ns instead of 20 (stop 26 ns) | push_osc 39.87 against 39.91 at tt, 24.63 against 26.18 at ff_cold | Not kept: 2 ns for a change above the resolution at ff_cold |
| Paths at 20 or 40 ps steps | 35 and 29 s against 83 s; path_diff_ps_per_v 7.8, 12.0 and 26.2, 20.9 against 15.5, 16.1 at tt | 10 ps kept |
| Paths read from 60 to 260 ns | path_diff_ps_per_v 15.12, 16.12 against 15.49, 16.11, but ref_ps_per_v and fb_ps_per_v at 5 MHz both 6.8 higher (resolution 4.8 and 1.2) | Not kept |
| Pushing after the ring step, taking its band and VMID | Saves the probes and one bias point, about 25 to 50 s a corner, but the ring step's lane would then hold the ring and the pushing steps in series, adding about 400 to 500 s of wall time to each model bench run, against a lane of pump and divider of about 150 s | Not taken |

The step cannot reach 300 s with its present method. The ring costs about 3.2 to 4.5 s a simulated
ns here. The tone needs a period of 50 MHz after the start, so the quiet and tone runs hold at
least 2 x 24 ns, and the five step runs from rest hold at least 5 x 8.6 ns even with the four-tank
start, which with the probes is about 100 ns or 310 to 440 s before the paths (60 to 83 s) and the
buffer (10 to 16 s). The step runs' start and read already set the prediction to within the
spread shown above, so moving them changes the figure that the supply jitter row takes at ff_cold.

## Pushing by frequency

The pushing step now reads the ring's whole pushing below 3 MHz from its supply step run, which is
held 3 ns longer so that it is read over 6 ns, and fits both supply tones (25 and 50 MHz) in one
tone run. The quiet and tone runs therefore hold 43 ns instead of 27 ns, because the fit needs 0.9
of a period of 25 MHz, the lower tone and the tones' difference. The buffer is driven with the
ring's own swing, which changes no run length. C0 is `make deck STEP=pushing CORNER=tt` on the
code before the change (its ring deck already carried the four-tank pulses at zero amplitude), C1
the same command on the changed code at tt and ss_hot and C2 at ff_cold. M1 is `make model` at
each corner on the changed code after bias_ref began to make VREFR for vreg (the taps and buffers
still on VDD), whose pushing step is given here. Other ngspice runs shared the machine throughout,
and the same paths deck took 73.2 s in C0 and 39.9 s in C1 at tt, so the simulated time is the
firmer measure.

| Decks | C0 tt | C1 tt | C1 ss_hot | C2 ff_cold | M1 tt | M1 ss_hot | M1 ff_cold |
|---|---|---|---|---|---|---|---|
| Ring (probes, quiet, step and tone runs) | 115.5, 332.5 | 150.5, 524.6 | 155.5, 581.4 | 151.0, 499.9 | 150.5, 421.1 | 155.5, 348.7 | 151.0, 493.6 |
| Paths | 280, 73.2 | 280, 39.9 | 280, 61.0 | 280, 37.5 | 280, 46.6 | 280, 34.8 | 280, 48.5 |
| Buffer | 44, 14.6 | 44, 8.6 | 44, 11.9 | 44, 7.6 | 44, 7.8 | 44, 7.8 | 44, 7.1 |
| .ac and operating points | 0, 7.3 | 0, 11.8 | 0, 3.5 | 0, 11.8 | 0, 11.1 | 0, 5.9 | 0, 9.5 |
| Pushing step | 439.5, 427.6 | 474.5, 584.9 | 479.5, 657.8 | 475.0, 556.8 | 474.5, 486.6 | 479.5, 397.2 | 475.0, 558.7 |

Each entry is simulated ns and CPU seconds.

The ring decks grow by 35 ns a corner (16 ns each for the quiet and tone runs and 3 ns for the
supply step's run), about 100 s at C0's 2.9 s a simulated ns, against about 60 s allowed. The
prediction's four injected step runs and their operating points (44.4 ns, 125 to 180 s in these
runs) would more than pay for it, but their agreement figure is kept.

The whole pushing's reading was checked at tt (band 9) with runs of the step's deck held for
20 ns from their own operating points at VDD, VDD + 20 mV and VDD + 40 mV (42, 44 and 68 s).

| Window after the ring's start | 20 mV: 3 ns, 6 ns | 40 mV: 3 ns, 6 ns |
|---|---|---|
| 2.5 ns | 21.49, 20.34 | 20.22, 19.66 |
| 4.5 ns (the step's) | 20.18, 19.20 | 19.70, 19.16 |
| 6.5 ns | 18.97, 18.77 | 19.19, 18.74 |
| 9.5 ns | 19.20, 18.42 | 18.72, 17.87 |
| 12.5 ns | 17.71, - | 17.14, - |

Each entry is MHz/V. The two steps agree within 0.5 MHz/V in every window from 4.5 ns on, so 20
mV is linear, and the 6 ns read halves the spread that the window's placement gives (17.9 to 20.3
against 17.1 to 21.5 MHz/V). The reading falls by about 0.3 MHz/V a ns while the start-up's
disturbance of the AC-coupled feeds dies away. C1 gave the same 19.2 MHz/V at tt. Read from M1's
own supply step runs over 3 and 6 ns windows placed 2.5 to 7.5 ns after the start, push_low spread
over 18.7 to 20.8 MHz/V at tt, 14.8 to 15.3 at ss_hot and 25.3 to 35.2 at ff_cold.

| Figure | M1 tt | M1 ss_hot | M1 ff_cold | Run I |
|---|---|---|---|---|
| push_low_mhz_per_v | 19.33 | 15.01 | 32.3 | |
| push_osc_mhz_per_v (25, 50 MHz) | 34.38, 40.41 | 22.2, 27.63 | 25.92, 32.73 | 50 MHz only |
| push_agree_pct (25, 50 MHz) | 12.3, 5.0 | 52.7, 46.4 | 133.2, 81.8 | 27.9, 46.8, 22.9 (50 MHz) |
| buf_drive_v, buf_ps_per_v | 0.292, 1.91 | 0.232, 2.07 | 0.359, 2.20 | 0.35 drive |
| supply_jitter_ps | 12.402 | 8.695 | 15.672 | 17.0, 12.2, 14.8 |

C2 at ff_cold, with bias_ref before VREFR, read push_low 23.15 MHz/V, the tones 43.32 and 37.4
MHz/V and agreement 126.5 and 71.4 %, so the ff_cold figures moved with bias_ref's change as well
as with the fit.

## Bank supply runs

Two changes to the bank of vco_core, each run once at ss_hot with the pushing step and the ring
step beside other runs on the machine (doc/pushing.md, "The core's own supply connections"). The
first pushing run's deck logs were not kept, so its CPU time is missing.

| Change | Step | Corner | CPU s | Result |
|---|---|---|---|---|
| Inverters and switch gates on VREG | pushing | ss_hot | | push_low 19.38 MHz/V, sens_vdd -23.9 |
| Inverters and switch gates on VREG | ring | ss_hot | 543 | stopped: band 3 is not below band 2 at 0.588 V |
| Inverters on VREG | pushing | ss_hot | 466 | push_low 11.25 MHz/V, sens_vdd -8.6 |
| Inverters on VREG | ring | ff_cold | 660 | cover 3.809 to 4.501 GHz, overlap 0.58, core_vmax 1.425 V |
