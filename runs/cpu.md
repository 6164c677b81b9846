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

## Whole run

The same figures from the loop bench in the whole run recorded in `runs/table.md` (three corners
and the model bench side by side on 8 cores). The ss_hot tuning covers three bands, because the
scan's choice missed 4.0 GHz twice.

| Corner | scan | tune | pilot | tran | settle | Loop bench, CPU minutes |
|---|---|---|---|---|---|---|
| tt | 200 | 206 | 418 | 1101 | 937 | 47.7 |
| ss_hot | 180 | 572 | 280 | 832 | 842 | 45.1 |
| ff_cold | 201 | 200 | 561 | 1437 | 915 | 55.2 |

The model bench's decks do not print their own CPU time. Its steps' CPU time was measured one
step at a time, each alone at one corner while other simulations ran: ring 18 to 21 CPU-minutes,
pushing about 13, spur 2 to 2.5, divider about 2, pump about 1, and the loop model's Icarus runs
under 1, so about 37 to 40 CPU-minutes a corner. The lanes run side by side, so a corner takes
about 30 minutes of wall time on a loaded machine.

| Part of the whole run | CPU minutes |
|---|---|
| loop bench, three corners | 148 |
| model bench, three corners | about 115 |
| logic bench | under 1 |
| filter fault: model bench again at three corners | about 115 |
| logic fault: logic bench again | under 1 |
| Sum | about 380, against 180 |
