# Notes benches

The benches behind the design notes' figures are run outside CI, one corner at a time, with
`make bench-notes CORNER=... JOB=...` (configuration benches/notes.toml, runner elvox/notes.py, decks in
benches/), on this machine, with at most two ngspice processes at once and one thread each, beside
other simulations on the same cores. Every figure is from the schematic. Each job prints its ngspice
analysis time as `JOB_cpu_s`, the sum of `rusage time` over its decks, and each transient deck's log
also gives its accepted time points.

## Runs on the present cells

These runs are at commit e32f671, whose cells are those of run J: the coil taps and phase buffers on
VREG with 600 pF on the rail, the tails at 44 units and VVAR's pull-ups on their own reference. Each
entry is CPU seconds, then accepted time points where the job runs a transient.

| Job | Decks | tt | ss_hot | ff_cold | Crossings |
|---|---|---|---|---|---|
| bias | bias_op | 0.6 | 0.8 | 0.6 | 0.7 (tt_rc_wcs), 0.6 (tt_rc_bcs), 0.8 (ss_hot at -40 C), 0.7 (ff_cold at 1.14 V and 125 C), 0.6 (ff_cold at 1.14 V and -40 C) |
| bias_start | bias_start, two runs | 3.2, 2565 | 3.2, 2548 | 2.9, 2582 | 2.9, 2570 (ss_hot at -40 C) |
| bias_ac | bias_ac | 1.2 | 1.1 | 1.2 | 1.3 (ss_hot at -40 C) |
| hold | hold, hold_ron | 16.2, 8065 | 15.7, 8067 | 15.3, 8064 | 15.5, 8064 (ss_hot at -40 C) |
| chain | chain, at 3.6, 4.0 and 4.4 GHz | 81.5, 18042 | 71.4, 18042 | 72.7, 18042 | |
| rot_det | rot_rotation, three or two rotation runs and four sweep runs | 46.5, 16856 | 38.1, 14448 | 41.2, 14448 | |
| admittance | admittance | 4.4, 4008 | 4.2, 4008 | 4.2, 4008 | |
| vtune_ac | vtune_ac | 1.5 | 1.4 | 1.1 | |
| ring_start | ring_start | | 52.9, 8023 (`runs/ring_divider_start.md`) | | |

The model bench's vreg step was run alone at the same commit at the three corners and both crossings
(Oscillator, "Regulated rail"; `runs/crossings.md`), and the C2 sweep at the three corners
(`runs/c2_sweep.md`).

## Earlier runs

These jobs were last run before the rail, at commit 4b6deb4, and are not rerun: their blocks have not
changed since, or the job holds no circuit.

| Job | Decks | tt | ss_hot | ff_cold | Why it stands |
|---|---|---|---|---|---|
| ref_path | ref_path | 116.7 | 109.3 | 133.0 | ref_buf and cml2cmos unchanged |
| pfd | pfd, two runs | 85.8 | 86.6 | 94.7 | pfd unchanged |
| lpf | lpf | below 0.05 | below 0.05 | below 0.05 | lpf unchanged |
| loop_gain | none, the loop model alone | | | | no circuit |

The pass job (vreg_pass, the pass device alone at 2, 3 and 4 mm) was run at commit 4c1369c at ss_hot
and at ss_hot at -40 C; the device has not changed since. The divider step at the crossings
(`runs/crossings.md`) was run at commit cc9bc90, and its blocks have not changed since.
