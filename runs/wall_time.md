# Whole signoff run

Run A: `bash .ci/run` in a fresh clone with an empty HOME and nothing beside the clone, on this
machine (8 cores), 2026-12-20. The tests took 11 s (250 passed). `signoff run signoff/elvox.toml`
took 2413 s (40 minutes) for its spec check, with the loop and model benches' three corners and the
logic bench side by side, and 1571 s (26 minutes) for its faults, so about 67 minutes of wall time in
all. CPU time is in `runs/cpu.md` (about 380 CPU-minutes).

Verdict SIGNOFF FAIL, exit 2, for two causes that were then mended without a second whole run:
the model bench stopped at ff_cold after its ring, spur and divider steps, because a cold start that
ended in GAIN_FAIL raised an error, so every model row had no value there; and for the same reason
the filter fault found spec:peaking failing without the fault. The cold start is now printed as not
locked, and the model bench at ff_cold alone (run B, `make model CORNER=ff_cold`) gave every model
figure, with peaking met (1.33 and 1.37 dB). The pending list was set from runs A and B. The rows
that run A found missed besides those are listed in `signoff/pending`: bandwidth at ss_hot,
supply_jitter, model_agreement, core_stress at ff_cold, and the rows not built.

The table of run A is `runs/table.md`, its values `runs/values.csv`.

On a machine with two cores the same run would take about 380 / 2 = 190 minutes, over CI's 120.
