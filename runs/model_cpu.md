# Model bench run time

Each CPU figure is ngspice's own analysis time ("Total analysis time" in each deck's log), summed
over the decks of one step. Simulated time is the sum of the decks' transient stop times (the
operating-point and .ac decks count 0 ns). The runs of this round shared the 8 cores with up to
nine other ngspice runs, so their CPU seconds read higher than on a quiet machine, and the same
decks varied by up to 1.8 times between two runs (the divider at tt: 202 s and 114 s).

| Run | What ran | Ring step's chains |
|---|---|---|
| G | The whole signoff run, alone on the machine (the CPU table of the whole run) | 15, 14, 12, 8, 0; 13, 9, 1; 11, 10, 2; 7, 6, 4; 5; 3 |
| G-tt | `make deck STEP=...` at tt for ring, pushing, divider and pump on run G's code; the spur deck by hand with run G's Kvco and VTUNE load | As run G |
| A | `make model` at tt and ss_hot | 9, 8, 0; 7, 6, 4; 11, 10, 2; 15, 14, 12; 13, 5, 1; 3 |
| B | `make model` at ff_cold, stopped after the pushing and pump steps | 15, 14, 10, 2; 13, 12, 4; 11, 3, 1, 0; 9, 8; 7, 6; 5 |
| N | `make deck STEP=ring` at tt, ss_hot and ff_cold, the code as committed | 15, 14; 13, 12, 4; 11, 10, 2; 9, 8; 7, 6; 5; 3, 1, 0 |

Only the ring step's chains differ between A, B and N. The pushing, divider and pump decks are
those of run G, so their figures are run G's to the last digit, and the spur deck differs from run
G's only in its length (72 ns instead of 88).

## CPU per step

Each entry is simulated ns, CPU seconds and CPU seconds a simulated ns.

| Step | G: CPU s at tt, ss_hot, ff_cold | G-tt | tt, this round | ss_hot, this round | ff_cold, this round |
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
