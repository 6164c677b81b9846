# CPU time of the benches

Each figure is ngspice's own analysis time for one run on one thread, as its log prints it with
`rusage time`, on this machine (8 cores of an Intel Xeon at 2.0 GHz). The table of the last whole
run, step by step, is `runs/cpu_whole_run.md`, generated from the run's logs by `make cpu-table`.

## Whole run I

Run I is the whole `bash .ci/run` recorded in `runs/wall_time.md`, with every bench simulating one
deck at a time (at most six ngspice runs on the 8 cores in the spec check, three in the faults).
Its step-by-step table is `runs/cpu_whole_run.md`.

| Part of run I | tt | ss_hot | ff_cold | Sum |
|---|---|---|---|---|
| loop bench: band search | 111 s | 94 s | 142 s | |
| loop bench: tuning | 240 s | 213 s | 270 s | |
| loop bench: pilot | 213 s | 171 s | 301 s | |
| loop bench: pump in pulse mode (two codes, four skews) | 172 s | 154 s | 163 s | |
| loop bench: settling run, 170 cycles at 40 ps | 621 s | 539 s | 634 s | |
| loop bench: transistor run, ten cycles at 5 ps | 1009 s | 922 s | 1108 s | |
| loop bench, CPU-minutes | 39.4 | 34.9 | 43.6 | 117.9 |
| model bench: ring | 668 s | 557 s | 938 s | |
| model bench: pushing | 587 s | 507 s | 656 s | |
| model bench: divider, pump, spur | 194 s | 186 s | 156 s | |
| model bench, CPU-minutes | 24.2 | 20.8 | 29.2 | 74.2 |
| filter fault's model bench, CPU-minutes | 17.8 | 16.3 | 24.3 | 58.4 |
| Whole run | | | | 250.5, against 120 (180 at most) |

Against run H (309.2), the ring step's shorter later slots took 18 ns off each corner's ring
(`runs/model_cpu.md`), and one deck at a time in each bench removed most of the slowdown that
eleven runs on eight cores had added: the band search at tt took 111 s against 206 s in run H for
the same decks, the pilot 213 s against 297 s. The settling and transistor runs read about as in
run H.

## Floor of the benches in run I

Each bench's time follows from the nanoseconds it must simulate, at 4 to 6 CPU-s a ns for the ring
with its phase tree and 10 to 12 for the whole PLL (`Cost of a time point` below). The parts that
set the floor, each measured in run I (commit e828308, before the regulated rail):

| Part | Simulated a corner | CPU a corner (run I) | What holds it there |
|---|---|---|---|
| Transistor run | 89.5 ns at 5 ps | 15 to 18.5 min | Ten reference cycles, the least the specification allows, and 50 steps a 4 GHz cycle |
| Settling run | 1.36 us at 40 ps | 9 to 10.5 min | A 60 ps step saves little, 100 and 200 ps break the lock judgement (`runs/loop_cpu.md`); 170 cycles because ff_cold locks after 101 |
| Pilot, tuning, band search, pump | 19, 53, 26 and 8 x 26 ns | 10.5 to 14.6 min | The trimmed lock voltage and the first feedback edge that the transistor run starts from, the curve and channel load of the settling run, the pump's charge at the calibrated code |
| Ring step | 133 to 147 ns | 9 to 15.5 min | 17 to 20 runs from rest, each with a 4.5 ns first slot that the start's ripple needs (`runs/model_cpu.md`) |
| Pushing step | 440 to 445 ns | 8.5 to 11 min | A period of the 50 MHz tone in the quiet and tone runs, five runs from rest, the paths' 200 ns window |

With the model bench run twice (the spec check and the filter fault, which must move a model row
and so reruns that bench at every corner), the loop bench's three corners (about 118 CPU-minutes)
and the model bench's six runs (about 130) give about 250 CPU-minutes, against 120. The model bench
alone, counted twice, is above 120. Reaching 120 needs a change to what the run holds rather than
to its steps, for example a model-row fault at one corner, a ring start without the ripple so that
the ring step needs fewer nanoseconds a start, or fewer runs from rest in the pushing step.

## Whole run G

Run G ran alone on the machine. Its filter fault simulated only the spur deck at each corner and
reused the spec check's stored results for every other deck, which counts 0 s below. That cache has
since been removed, so a fault now costs a full model bench at three corners, as much as the spec
check's model bench (96.4 CPU-minutes in run G).

| Part of run G | CPU minutes |
|---|---|
| loop bench, tt, ss_hot, ff_cold | 65.0, 49.0, 82.9 |
| model bench, tt, ss_hot, ff_cold | 32.9, 27.7, 35.8 |
| filter fault: the spur deck at three corners, every other deck reused | 5.0 |
| logic bench and logic fault | Icarus only, not counted |
| Sum | 298.3, against 180 |

## Whole run C

Run C is the whole `bash .ci/run` recorded in `runs/wall_time.md`. While it ran, up to eight other
simulations ran beside it on the same cores (the loop bench at ss_hot and ff_cold and the model
bench at three corners), so its CPU seconds are inflated against a quiet machine. The ten-cycle
transistor run at ff_cold, for example, took 2282 s in run C and 1421 s alone.

| Part of run C | CPU minutes |
|---|---|
| loop bench, tt, ss_hot, ff_cold | 55.2, 46.7, 73.1 |
| model bench, tt, ss_hot, ff_cold | 34.9, 30.8, 35.8 |
| logic bench | Icarus only, not counted |
| filter fault: model bench again at three corners | 86.3 |
| logic fault: logic bench again | Icarus only, not counted |
| Sum | 362.7, against 180 |

## The loop bench alone

Run alone at one corner with `make loop CORNER=...`, on the three-section varactor that preceded the
floating pair, the loop bench took 41.9 CPU-minutes at tt, 46.9 at ff_cold and 27.9 at ss_hot (scan
145 to 234 s, tune 123 to 194, pilot 232 to 482, transistor run 736 to 1421, settling run 440 to 525).
After that run the scan ran as two decks of eight bands side by side, the settling run stops after 240
reference cycles, and the transistor run 1 ns after its tenth feedback edge. The ten-cycle transistor
run keeps every analog block on transistors and takes 12 to 24 CPU-minutes by itself, so the 25
CPU-minute aim a corner is missed by that run.

## The model bench alone

Each step was run alone with `make deck STEP=... CORNER=...` on the same cells, before and after
the shortening of its runs recorded in commit 932ab71.

| Step | Before, CPU minutes | After, tt | After, ff_cold |
|---|---|---|---|
| ring | 18 to 21 | 10.0 | 8.4 |
| pushing | about 13 | 9.1 | 9.3 |
| spur | 2 to 2.5 | 1.3 | 1.4 |
| divider | about 2 | about 2 | about 2 |
| pump | about 1 | about 1 | about 1 |
| Sum | 37 to 40 | about 23.6 | about 22 |

The ring step now starts all four tanks with short kicks 31 ps apart, so its first slot is 4.5 ns
instead of 10 ns. The pushing step's band search jumps by a typical band step from band 8, and its
step runs are read over 3 ns. The aim of 10 CPU-minutes a corner is missed: the ring's 18 runs from
rest cost 3.5 to 4.7 CPU-seconds for each simulated ns, and the pushing step's two supply-tone runs
need 43 ns each to fit a period of the 25 MHz tone.

On a 2-core machine run C's 363 CPU-minutes would take about three hours, over CI's 120 minutes.

## Cost of a time point

Run H's first ring-tuning deck at tt (band 15, VTUNE 0.30 V) was cut to 3.1 ns and run by hand
with `rusage all`, two to four decks at a time on this machine. The ring with its phase tree takes
704 accepted points at the 5 ps step, 3.6 Newton iterations a point and 23 to 26 ms a point, of
which 79 % is the devices' load. The same deck without the phase tree and the divider stage took
10.2 s against 16.5 s. The transistor run's first 12 ns at tt took 2810 points, 3.7 iterations a
point and 60 ms a point (168 s), 74 % of it in the load.

| Setting beside `method=trap` | Iterations | CPU s |
|---|---|---|
| none | 2518 | 16.5, 18.4 |
| reltol=2e-3 | 2404 | 21.0 |
| reltol=5e-3 | 2262 | 20.8 |
| vntol=1e-5 | 2517 | 19.6 |
| abstol=1e-10 | 2365 | 18.9 |
| vntol=1e-5 abstol=1e-10 reltol=2e-3 | 2243 | 18.2 |
| trtol=20 | 2511 | 19.6 |
| bypass=1 | 2518 | 16.6 |

No setting cut the time by more than the spread between runs of the same deck, so the decks keep
the simulator's defaults, and the run's time follows from the simulated nanoseconds alone.
