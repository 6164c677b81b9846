# Whole signoff run

Run J: `bash .ci/run` in a fresh clone with an empty HOME and nothing beside the clone, on this
machine (8 cores), 2026-12-21, with the coil taps and phase buffers on the regulated rail. No deck
result was reused, and each fault reran its bench in full. The tests passed (477). `signoff run
signoff/elvox.toml` took 2381 s (40 minutes) for its spec check and 2046 s (34 minutes) for its
faults, and the whole `.ci/run` 74.3 minutes. The verdict was SIGNOFF FAIL: one row,
model_agreement at ff_cold (32.1 % in the transistor run), was missed and not yet on the pending
list; it has since been listed with its cause. Both faults were caught. For its last 20 minutes the
faults shared the machine with the next whole run, so their CPU figures read high. Its CPU time is
`runs/cpu_whole_run.md`: 262.2 CPU-minutes of ngspice analysis, 177.2 in the spec check (loop bench
101.4, model bench 75.7) and 85.0 in the filter fault's rerun of the model bench. The model bench's
new vreg step costs 14 to 19 CPU-seconds a corner in the spec check, its pushing step 551 to 676
against 507 to 656 in run I, and its ring step 622 to 869 against 557 to 938.

On a 2-core machine the filter fault's three model benches, run one after another, would take about
70 minutes beside a spec check of about 90, so the whole run would again take about 160 minutes,
over CI's 120 (`run_time` in `signoff/pending`).

## Run I

Run I: `bash .ci/run` in a fresh clone with an empty HOME and nothing beside the clone, on this
machine (8 cores), 2026-12-21, with no other simulation beside it. No deck result was reused, and
each fault reran its bench in full. Each bench now simulates one deck at a time, because signoff
gives every bench one core (OMP_NUM_THREADS=1), so the spec check held at most six ngspice runs and
the faults at most three. The tests passed (434). `signoff run signoff/elvox.toml` took 2654 s (44
minutes) for its spec check and 1538 s (26 minutes) for its faults, 4193 s (70 minutes) for `make
signoff` and 70.4 minutes for the whole `.ci/run`. The loop bench at ff_cold, now one deck at a
time, is the longest path. Verdict SIGNOFF OPEN, exit 0, both faults caught. The table of run I is
`runs/table.md`, its values `runs/values.csv` and its CPU time `runs/cpu_whole_run.md`, since replaced by run J's: 250.5
CPU-minutes of ngspice analysis, 192.1 in the spec check (loop bench 117.9, model bench 74.2) and
58.4 in the filter fault's rerun of the model bench.

A 2-core machine would run two benches at a time in the spec check, whose benches at run I's
CPU times pack into two lanes of about 94 and 99 minutes, and would give each of the two faults
one core, so that the filter fault's three model benches run one after another (58 minutes). The
whole run would then take about 160 minutes, over CI's 120 (`run_time` in `signoff/pending`).

## Run H

Run H: `bash .ci/run` in a fresh clone with an empty HOME and nothing beside the clone, on this
machine (8 cores), 2026-12-21, with no other simulation beside it. No deck result was reused: the
deck runner keeps no cache, and each fault reran its bench in full. The tests passed (423).
`signoff run signoff/elvox.toml` took 2460 s (41 minutes) for its spec check, with the loop and
model benches' three corners and the logic bench side by side, and 1064 s (18 minutes) for its
faults, 3535 s (59 minutes) for `make signoff` and 59.6 minutes for the whole `.ci/run`, of which
286 CPU-minutes were user time. The loop bench at ff_cold is the longest path. Verdict SIGNOFF OPEN,
exit 0, both faults caught (the filter fault reran the model bench at the three corners). Its CPU
time, generated then into `runs/cpu_whole_run.md` and since replaced by run I's, was 309.2
CPU-minutes of ngspice analysis, 241.8 in the spec check and 67.4 in the filter fault.

The spec check ran nine to eleven ngspice processes on the eight cores, and its CPU figures read
high against a run alone, as the kit notes say of shared cores. The model bench took 105.0
CPU-minutes at the three corners in the spec check and 67.4 in the fault's rerun of the same decks
with six processes. On a 2-core machine the whole run would take about as many wall minutes as
half its CPU-minutes, so about 120 to 155 minutes, over CI's 120 (`run_time` in
`signoff/pending`).

## Run G

Run G: `bash .ci/run` in a fresh clone with an empty HOME and nothing beside the clone, on this
machine (8 cores), 2026-12-21, with no other simulation beside it. The tests passed (330).
`signoff run signoff/elvox.toml` took 4118 s (69 minutes) for its spec check and 125 s for its
faults, 4264 s (71 minutes) for the whole `.ci/run`. The loop bench at ff_cold is the longest path.
Verdict SIGNOFF OPEN, exit 0, both faults caught. The faults took only 125 s because the deck
runner of that tree still reused stored results: the filter fault simulated the spur deck at each
corner and read every other model-bench deck from the spec check's results, so its verdict did not
come from a simulation of its own. That cache has since been removed, and a fault now reruns the
model bench in full (96.4 CPU-minutes at three corners in run G's spec check). Run G's table, values and CPU time were replaced by run H's, and those by run I's.

An earlier whole run on the tree before the calibration's chord fix (run E, 2026-12-21) ended SIGNOFF
FAIL on one row, bandwidth 4.371 MHz at ss_hot, and took 3921 s for its spec check with three model
bench runs beside it for a few minutes.

## Run C

Run C: `bash .ci/run` in a fresh clone with an empty HOME and nothing beside the clone, on this
machine (8 cores), 2026-12-20. The tests took 10 s (279 passed). `signoff run signoff/elvox.toml`
took 3648 s (61 minutes) for its spec check, with the loop and model benches' three corners and the
logic bench side by side, and 1172 s (20 minutes) for its faults, 4820 s (80 minutes) in all. The
loop bench at ss_hot and ff_cold and the model bench at three corners ran beside it on the same
cores for much of that time, so these are upper figures. CPU time is in `runs/cpu.md`.

Verdict SIGNOFF OPEN, exit 0: every failing item was on the pending list, and both faults were
caught. After run C the calibration's TARGET was lowered, and the model bench was run again at
each corner alone (run D).

Run C's table and values were replaced in `runs/table.md` and `runs/values.csv` by run G's.

## Run L

`bash .ci/run` in a fresh clone of commit 4a409a4 with an empty HOME and no other simulation on the
machine (8 cores), 2026-12-22. The tests passed (559). `signoff run` took 3049 s of wall time: the
spec check 2693 s, the faults 356 s (the filter fault reran the gain bench at the three corners, the
logic fault the logic bench). The spec check's wall time is set by the loop bench at ff_cold, whose
decks ran one after another on one core (40.0 CPU-minutes). The verdict was SIGNOFF OPEN. A 2-core
machine was not run; on one, the three loop benches alone would need about 51 minutes of their own
on two cores, before the model and gain benches.
