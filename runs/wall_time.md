# Whole signoff run

`bash .ci/run` in a fresh clone, with an empty HOME and nothing beside the clone, on this machine (8
cores), 2026-12-20: 28 min 16 s wall, 96 min CPU. The tests took under a second and `signoff run
signoff/elvox.toml` 1688 s for its spec check, with the three corners of the loop bench in parallel.
Verdict SIGNOFF OPEN, exit 0. The table of that run is `runs/table.md`.

A second run of the same script on the final commit, whose changes since the first touch only
comments, documents, the pending list, the Makefile's table target and how the loop bench writes its
decks (the decks are the same),
took 32 min 10 s wall and 109 min CPU (spec check 1921 s), with the same figures and verdict.

| Corner | Loop bench stages |
|---|---|
| tt | scan, tune, trim and pilot about 9 min, then the settling and transistor runs together |
| ss_hot | as tt, with the pilot run twice (the first reset release gave a short first divided period) |
| ff_cold | slowest: the transistor run took 16 min, and the bench 28 min in all |

On a machine with two cores the three corners would share them, and the run would take about three
times as long.
