# CPU time of the benches

Each figure is ngspice's own analysis time for one run on one thread, as it prints it with
`rusage time`, on this machine (8 cores of an Intel Xeon at 2.0 GHz, other simulations running
beside it). The loop bench was run alone at one corner with `make loop CORNER=...`. Fault reruns
are not counted here.

| Bench | Run | Corner | Simulated ns | CPU s | CPU s per simulated ns |
|---|---|---|---|---|---|
| loop | scan | tt | 44 | 169 | 3.8 |
| loop | tune | tt | 40 | 161 | 4.0 |
| loop | pilot | tt | 27 | 387 | 14.3 |
| loop | tran | tt | 93 | 1231 | 13.2 |
| loop | settle | tt | 3000 | 1014 | 0.34 |
| loop | all five | tt | | 2962 | |
| loop | scan | ff_cold | 44 | 174 | 4.0 |
| loop | tune, two bands | ff_cold | 80 | 361 | 4.5 |
| loop | pilot | ff_cold | 27 | 585 | 21.7 |
| loop | tran | ff_cold | 93 | 1782 | 19.2 |
| loop | settle | ff_cold | 3000 | 1169 | 0.39 |
| loop | all five | ff_cold | | 4071 | |

The loop bench takes 49 CPU-minutes at tt and 68 at ff_cold, and about 33 minutes of wall time because the settling
and transistor runs go together. The whole loop on transistors now takes 39 to 41 ms a time point
and about 2.9 ps a step on average, so the ten-cycle transistor run alone takes 20 CPU-minutes. The
25 CPU-minute aim for the bench at one corner is missed by that run.
