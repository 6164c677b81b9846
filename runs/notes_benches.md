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
| pfd | pfd, two runs, commit 491b865 | 45.1 | 45.7 | 45.1 | 46.8 (ss_hot at -40 C), 44.8 (ff_cold at 125 C, 1.14 V) |
| deadzone | deadzone, one run of nine cycles, commit 491b865 | 29.8 | 30.8 | 29.9 | 32.1 (ss_hot at -40 C), 30.6 (ff_cold at 125 C, 1.14 V) |
| pump_pulse | loop_pump, four skews at code 4, commit 491b865 | 29.4 | 27.8 | 27.1 | |

The model bench's vreg step was run alone at the same commit at the three corners and both crossings
(Oscillator, "Regulated rail"; `runs/crossings.md`), and the C2 sweep at the three corners
(`runs/c2_sweep.md`).

## Earlier runs

These jobs were last run before the rail, at commit 4b6deb4, and are not rerun: their blocks have not
changed since, or the job holds no circuit.

| Job | Decks | tt | ss_hot | ff_cold | Why it stands |
|---|---|---|---|---|---|
| ref_path | ref_path | 116.7 | 109.3 | 133.0 | ref_buf and cml2cmos unchanged |
| lpf | lpf | below 0.05 | below 0.05 | below 0.05 | lpf unchanged |
| loop_gain | none, the loop model alone | | | | no circuit |

The pass job (vreg_pass, the pass device alone at 2, 3 and 4 mm) was run at commit 4c1369c at ss_hot
and at ss_hot at -40 C; the device has not changed since. The divider step at the crossings
(`runs/crossings.md`) was run at commit cc9bc90, and its blocks have not changed since.

## Detector and dead zone

The jobs pfd and deadzone were run on the detector of commit 491b865 (branch pfd), at the three
corners with `make bench-notes CORNER=... JOB=pfd` (and `JOB=deadzone`), and at the crossings with
`signoff sim benches/notes.toml notes` and `--at temp=-40` on ss_hot or `--at temp=125 --at vdd=1.14`
on ff_cold. Two runs shared the machine with other simulations. The figures below were copied by
hand from the benches' output, and every one is from the schematic.

| Figure | tt | ss_hot | ff_cold | ss_hot at -40 C | ff_cold at 125 C, 1.14 V |
|---|---|---|---|---|---|
| pfd_pulse_up_ps, pfd_pulse_dn_ps | 234.1, 234.1 | 227.2, 227.2 | 230.1, 230.2 | 223.0, 223.1 | 218.7, 218.7 |
| pfd_ref_early_up_dn_ps | 432.5, 232.3 | 427.3, 224.5 | 428.7, 228.8 | 423.2, 221.6 | 416.6, 216.2 |
| pfd_loop_ps | 787.3 | 1003.7 | 630.2 | 979.6 | 723.7 |
| pfd_timer_ps | 733.4 | 929.6 | 590.6 | 907.7 | 673.5 |
| pfd_reset_pulse_ps | 422.9 | 583.3 | 303.9 | 585.1 | 374.4 |
| pfd_ck_to_up_ps | 793.3 | 1110.7 | 574.9 | 1079.1 | 726.5 |
| pfd_pair_skew_ps | 0.6 | 1.8 | 0.6 | 2.3 | 1.0 |
| deadzone_charge_fc at -40, -20, -10, 0, 10, 20, 40 ps | -16.389, -6.902, -2.409, 2.352, 7.186, 11.922, 21.205 | -10.811, -0.194, 5.021, 10.223, 15.350, 20.328, 29.924 | -18.553, -9.208, -4.108, 0.769, 5.628, 10.419, 19.842 | -12.812, -3.061, 1.725, 6.906, 11.942, 16.746, 26.072 | -18.604, -8.196, -3.279, 1.765, 6.967, 12.179, 22.298 |
| deadzone_icp_ua | 470.1 | 507.5 | 481.6 | 487.7 | 510.1 |
| deadzone_inner_ratio | 1.027 | 0.993 | 1.021 | 1.023 | 1.011 |
| deadzone_offset_fc | 2.424 | 9.977 | 0.684 | 6.788 | 1.876 |
| deadzone_residual_fc | 0.159 | 0.489 | 0.250 | 0.297 | 0.129 |
| deadzone_pulse_up_dn_ps | 232.5, 232.5 | 226.4, 226.4 | 226.7, 226.7 | 222.2, 222.2 | 216.0, 216.0 |
| deadzone_shortest_ps | 224.9 | 215.2 | 221.2 | 212.5 | 208.3 |
| pump_turn_on_ps (UP, DN) | 86.2, 96.9 | 116.9, 141.1 | 68.4, 68.2 | 107.3, 129.4 | 86.2, 87.3 |
| deadzone_margin_ps | 128.0 | 74.1 | 152.8 | 83.0 | 121.0 |
| deadzone_vctrl_v | 0.5447 | 0.5881 | 0.5104 | 0.6020 | 0.5237 |
| pump_pulse_icp_ua, pump_pulse_offset_fc (VCTRL 0.55 V) | 454.18, 1.312 | 473.28, 8.226 | 473.42, -1.288 | | |
