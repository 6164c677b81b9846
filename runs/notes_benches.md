# Notes benches

The benches behind the design notes' figures are run outside CI, one corner at a time, with
`make bench-notes CORNER=... JOB=...` (configuration benches/notes.toml, runner elvox/notes.py, decks in
benches/). They were run this round on the cells as they stand, on this machine, with at most two
ngspice processes at once and one thread each, beside other simulations on the same cores. Every
figure is from the schematic. Each job prints its ngspice analysis time as `JOB_cpu_s`, the sum of
`rusage time` over its decks, which is given here in seconds.

| Job | Decks | tt | ss_hot | ff_cold | Crossings |
|---|---|---|---|---|---|
| bias | bias_op | 1.5 | 1.3 | 1.6 | 1.5 (tt_rc_wcs), 1.5 (tt_rc_bcs), 1.4 (ff_cold at 1.14 V) |
| bias_start | bias_start, two runs | 5.7 | 4.4 | 4.8 | 5.6 (ss_hot at -40 C) |
| bias_ac | bias_ac | 3.2 | 3.1 | 3.7 | 3.0 (ss_hot at -40 C) |
| hold | hold, hold_ron | 48.6 | 41.4 | 45.1 | 44.9 (ss_hot at -40 C) |
| ref_path | ref_path | 116.7 | 109.3 | 133.0 | |
| pfd | pfd, two runs | 85.8 | 86.6 | 94.7 | |
| chain | chain, at 3.6, 4.0 and 4.4 GHz | 123.5, then 124.3 | 151.0, then 119.0 | 129.7, then 126.4 | |
| rot_det | rot_det, three or two rotation runs and four sweep runs | 104.4, then 131.8 | 100.2 | 109.1 | |
| admittance | admittance | 12.1 | 9.2 | 9.2 | |
| vtune_ac | vtune_ac | 2.3 | 1.3 | 4.0 | |
| lpf | lpf | below 0.05 | below 0.05 | below 0.05 | |
| loop_gain | none, the loop model alone | | | | |
| ring_start | ring_start | | 146.4 | | |

The chain was run twice at each corner, the second time with Q8 recorded for retime's timing, and
the rotation detector twice at tt, the second time with the longer sweep of PH1's lag. The notes
quote the second runs, and the figures that both runs print agree.

The divider step at the crossings (`runs/crossings.md`) and the C2 sweep (`runs/c2_sweep.md`) were
also rerun this round; both are steps of the model bench, and their CPU time is in their own
records.
