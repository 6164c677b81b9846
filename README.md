# Elvox

Elvox is a clock generator for the track-and-hold of a time-interleaved ADC on IHP SG13G2, using the
1.2 V devices only. It is an integer-N charge-pump PLL that multiplies a 125 MHz reference by 32 and
gives eight phases of 4.0 GHz, 45 degrees apart. The oscillator is a closed ring of four LC cores
coupled by transformers, each core with a dual tank, resonant coupling set by its gate capacitor C2,
an adaptive tail, a varactor and a 4-bit capacitor bank, after "A Multi-Phase Coupled Oscillator Using
Inductive Resonant Coupling and Modified Dual-Tank Techniques" (IEEE JSSC, 2018), Sections II and III.

```
 REF_IN -50 ohm, 1 pF-> [ref_buf] -> [cml2cmos] -REF_CK-> [pfd] -UP,DN-> [cp] -VCTRL-> [lpf] -VTUNE-> [vco_ring]
                                                            ^                                4 vco_core, 4 xfmr
                                                          FB_CK                                    | D0..D3
                                                            |                                      v
 [retime] -> [cml2cmos] ------------------------------------+               [ph_tree: 8 ph_buf, 8 div_drv]
    ^ Q8        ^ 1 GHz CML                                                     -> PH0..PH7 (30 fF a side)
 [div8_tspc] <- [cml2cmos] <- [div2_cml] <- [div2_cml] <- PH0's div_drv          (7 div_load replicas)
                                                          [rot_load] on PH1..PH7, [rot_dload] on PH0, PH3..PH7
                                                          [rot_det]: PH1, PH2 sampled on PH0 -> ROT
                                                          [bias_ref]: PTAT + CTAT -> IB_*, VMIDL, VMID, VMIDH, VVAR, VG2, VREFR
                                                          [vreg]: VDD -> VREG (0.85 V) for the coil taps and the eight ph_buf
```

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. Nothing is drawn yet, so every circuit figure is from the schematic, with junction
areas from the kit's device models and estimated wire loads (15 fF on each tank and gate node).
The figures come from one whole signoff run in which every deck was simulated, recorded in
`runs/table.md` and `runs/values.csv` (run L: `bash .ci/run` in a fresh clone of commit 4a409a4 with
an empty HOME, nothing beside the clone and no other simulation on the machine, 2026-12-22). Run L
ended SIGNOFF OPEN: every failing item is on the pending list, and both faults were caught.

| Row | Limit | tt | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|
| lock_typical, lock (settle_locked) | 1 | 1 (1.018 us) | 1 (0.506 us) | 1 (0.674 us) | loop bench, settling run (oscillator and dividers behavioural) | met |
| lock_transistors_typical, lock_transistors (tran_sign_ok: half the pair's difference halved by the tenth cycle, VTUNE moving to correct it) | 1 | 1 (149.5 to 47.9 ps) | 1 (149.6 to 50.0 ps) | 1 (149.2 to 51.1 ps) | loop bench, transistor pair stepped +150 and -150 ps after a three-cycle lead-in | met |
| lock_count (tran_count) | 32 | 32 | 32 | 32 | transistor pair, every cycle of both runs | met |
| lock_mode (tran_fout_ghz, each run) | 3.96 to 4.04 GHz | 4.0064, 3.9961 | 4.0058, 3.9957 | 4.0079, 3.9980 | transistor pair | met |
| phase_order (tran_order_ok) | 1 | 1 | 1 | 1 | transistor pair | met |
| power (power_mw) | 45 mW at tt | 35.45, 35.41 | 30.61, 30.58 | 40.50, 40.47 | transistor pair | met |
| model_agreement (step_err_pct: settling run, transistor pair) | 20 % | 2.45, 3.20 | 7.40, 3.67 | 6.89, 6.68 | model from the corner's filter and pump against both runs | met |
| gain_ratio (the project's own: settling run, transistor pair) | 0.85 to 1.15 | 0.968, 0.928 | 0.922, 0.914 | 0.901, 0.861 | loop gain fitted between each run and the model | met |
| bandwidth (gain.bw_mhz, calibrated, each reaching band) | 2.5 to 4 MHz | 3.007, 2.693 | 3.762, 3.393 | 3.281, 2.798 | gain bench: model after the logic's calibration on the bench's own ring points and pump currents | met |
| peaking (gain.peaking_db) | 2 dB | 1.47, 1.58 | 1.14, 1.21 | 1.61, 1.79 | gain bench | met |
| cover_low (cover_lo_ghz) | 3.90 GHz or less | 3.708 | 3.621 | 3.811 | model bench, ring step | met |
| cover_high (cover_hi_ghz) | 4.10 GHz or more | 4.433 | 4.354 | 4.504 | ring step | met |
| band_overlap (overlap_frac, least) | 0.20 step | 0.468 | 0.568 | 0.535 | ring step | met |
| supply_jitter (supply_jitter_ps) | 6 ps | 4.48 | 7.11 | 4.85 | model with pushing by frequency | failing at every corner with the band bits driven from VDD; the figures hold B0 to B3 and RING_EN on fixed sources |
| push_low (push_low_mhz_per_v, the project's own) | 5 MHz/V | 5.22 | 8.12 | 10.12 | pushing step, supply step with every path settled (bits held; larger with the bits on VDD) | missed |
| ref_spur (spur_dbc) | -40 dBc | -79.3 | -67.3 | -92.9 | spur step with the ring's Kvco | met |
| core_stress (core_vmax_v, the project's own) | 1.6 V | 1.397 | 1.368 | 1.425 | ring step, band 0 | met |
| vreg_headroom (vreg_headroom_mv, the project's own) | 50 mV | 176.5 | 85.9 | 257.9 | vreg step, 25 mA | met |
| vreg_margin (vreg_pm_deg at 5 and 25 mA, the project's own) | 45 degrees | 64.2, 81.0 | 66.4, 86.8 | 61.5, 78.5 | vreg step, loop opened at the OTA's input | met |
| vreg_rejection_light, vreg_rejection_heavy (at 0.1, 1, 3 MHz, the project's own) | 12 dB | 40.8, 31.4, 23.9; 36.9, 25.5, 18.8 | 26.9, 28.3, 24.3; 25.5, 21.7, 16.0 | 35.4, 31.1, 25.5; 36.4, 26.9, 21.0 | vreg step, 5 mA; 25 mA | met |
| logic_bench, logic_cases, logic_reset | 0, 6 or more, 0 | 0, 12, 0 | | | logic bench (RTL in Icarus) | met |
| cold_start (stretch, lock_time_us) | 5 us | 193.4 | 192.8 | 193.4 | model with the logic's search and calibration | missed (stretch) |
| jitter, phase_spacing, startup, monitor, flow rows | | | | | | not built |

Other figures: in run L the loop bench ran at ICP code 4, 3 and 6 (the logic's calibration on its
own tuning curve) with Kvco 209, 179 and 171 MHz/V at its band, and the half sum of the transistor
pair (the drift and the pump's asymmetry) reached -33.6, -25.4 and -74.3 ps by the tenth cycle after
the step. The detector's shortest pulse is 234, 227 and 230 ps (notes bench pfd at commit 491b865,
`runs/notes_benches.md`). The figures that follow are run J's model-bench figures, on cells that
run L shares except the detector, and were not read again from run L's logs: the model bench's Kvco at lock is 197
and 157 MHz/V at tt, 222 and 178 at ss_hot and 173 and 150 at ff_cold, 15 to 24 % from flat over
the window but never below 137 MHz/V; core current 3.55, 3.20 and 3.91 mA; the ring swings 0.331,
0.232 and 0.425 V a side at band 15; the rail carries 20.5, 18.8 and 22.8 mA and reads 0.829, 0.836
and 0.827 V in the ring while it recovers from the ring's start (0.844 to 0.856 V at 5 and 25 mA in
the vreg step, VREFR 0.350 to 0.351 V); the ring pushes 12.1 and 14.2, 22.2 and 22.7, and 5.7 and 9.2
MHz/V in the 25 and 50 MHz supply tones; the reference and feedback paths differ by 3.3 to 16.1 ps/V;
VVAR moves 1.4 to 1.7 % of a supply ripple and VG2 1.9 to 4.2 %; the dividers' margin is 2.32, 1.41
and 2.59. Of the 193 us cold start, 147.5 us is the calibration's two hold levels. The pump's
current mismatch gives a model spur far below the spur step's figure, which also holds the switches'
charge injection.

Rows that are not built or not met are listed with their reasons and best figures in
`signoff/pending`, which CI prints.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, Icarus
Verilog, the ihp-sg13g2 kit under `PDK_ROOT` and Python 3.11 (with cocotb, installed by the make
targets). `PDK_ROOT` must be set: the benches and `.ci/run` stop with a message when it is not.
`signoff run signoff/elvox.toml` judges every row of the specification at the corners tt, ss_hot
and ff_cold, and plants the two faults in `tests/faults/`. Every deck is simulated in the run that
prints its figure, and a fault reruns its bench in full. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

Two commands set up a fresh machine and do the work:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, runs `signoff run` on each configuration in `signoff/` (the sign-off of the loop) and prints `signoff/pending` |
| `make test` | Installs the Python packages and runs the tests of the measurements, the loop model and the plots |

While designing, one bench runs at one corner:

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | The loop bench (settling run and the paired transistor runs) |
| `make gain CORNER=tt` | The gain bench: filter, pump at every ICP code, hold levels and the reaching bands' ring points, then the model's bandwidth and peaking after the logic's calibration |
| `make model CORNER=ss_hot` | The model bench: ring, pump, spur, divider, pushing and vreg steps, then the loop model |
| `make deck STEP=pump CORNER=ff_cold` | One step of the model bench (`STEP=vreg` runs the rail alone at 5 and 25 mA) |
| `make deck STEP=divider CORNER=ss_hot AT=temp=-40` | The same at a crossing (`AT=vdd=1.14`, `AT=temp=125` and so on) |
| `make deck STEP=rot_det CORNER=tt` | rot_det's reset and stopped-clock check with the first divider behind PH0 (`STEP=upper_mode` runs both in the upper mode, `runs/upper_mode.md`) |
| `make bench-notes CORNER=tt JOB=bias,hold` | The design notes' benches at one corner, outside CI, recorded in `runs/notes_benches.md` |
| `make c2-sweep` | The C2 sweep at three corners, outside CI, written to `runs/c2_sweep.md` |
| `make table` | Records the last whole run's table and values in `runs/` |
| `make cpu-table` | Records the last whole run's CPU time, from the ngspice log of every deck it simulated, in `runs/cpu_whole_run.md` |
| `make plots` | Redraws the tuning curves at each corner and the lock transient at tt in `doc/` from the last whole run |

Each writes its logs and run folders under `build/`. The logic bench runs by itself with
`python3 -m tb.run logic`.

## Blocks

Every leaf block is one subcircuit in `cells/`, with VDD and VSS as its last ports. The levels above
(`vco_ring`, `ph_tree`, `elvox_pll`) are in `cells/top/`. Bias currents follow one convention: each
block takes a 20 uA unit on its own PMOS diode (`sg13_lv_pmos` 4/1 um) from a sink in `bias_ref`, and
blocks on a shared net (16 on IB_BUF, 5 on IB_DIV) divide that net's sink equally.

| Cell | Ports | Function |
|---|---|---|
| bias_ref | EN IB_CP IB_VCO0..3 IB_BUF IB_DIV IB_MON VMIDL VMID VMIDH VVAR VG2 VREFR | PTAT plus CTAT unit current, sinks, hold levels (unit currents into rppd), the oscillator's biases and the rail's reference VREFR (0.35 V from two substrate pnps in rppd ratios) |
| vreg | EN VREFR VREG | Regulated rail of 0.85 V for the four coil taps and the eight phase buffers: a 4 mm PMOS pass device mirrored from a gate diode, an OTA from VREFR and 600 pF on the rail |
| ref_buf | INP INN OUTP OUTN IB | AC-coupled CML receiver of the 125 MHz reference |
| cml2cmos | INP INN OUT | Self-biased CML to CMOS converter |
| pfd | REF_CK FB_CK UP UPB DN DNB | Tri-state detector of two transistor-level flip-flops, reset by an rppd and MOS-capacitor timer, each output rising a blanking delay after its flip-flop: shortest UP and DN pulse 219 to 234 ps at the corners and crossings |
| cp | UP UPB DN DNB HOLD HOLD_SEL0 HOLD_SEL1 VMIDL VMID VMIDH ICP0 ICP1 ICP2 IB_CP VCTRL | Current-steering pump with a replica amplifier, 45 uA x (6 + ICP); HOLD ties VCTRL to VMID (HOLD_SEL 00), VMIDL (01) or VMIDH (1x) |
| lpf | VCTRL VTUNE | R1 4.67 kohm, C1 75 pF, C2 1.75 pF, R3 2.0 kohm, C3 0.1 pF |
| vco_core | DP DN GP GN VTUNE VVAR B0 B1 B2 B3 IB EN | One core with varactor, bank, C2 and adaptive tail (tails 44 units, 3.5 mA at tt) |
| xfmr | P1 P2 CT1 S1 S2 CT2 | Transformer pi model with Q set by `coil_q` |
| ph_buf | INP INN OUTP OUTN IB VREG | CML phase buffer, 1.0 mA, its loads on VREG |
| div_drv | INP INN OUTP OUTN IB | CML stage between a phase buffer and the divider or its replica |
| div_load | CKP CKN | Replica of the divider's clock input behind seven of the eight div_drv |
| div2_cml | CKP CKN QP QN IB | CML divide-by-2 |
| div8_tspc | CK RSTB Q2 Q4 Q8 | Three TSPC divide-by-2 stages |
| retime | D CKP CKN QP QN IB | CML flip-flop that retimes Q8 on the 1 GHz clock |
| rot_det | PH0P PH0N PH1P PH1N PH2P PH2N RSTB ROT IB | Samples PH1 and PH2 on PH0's rising edge; ROT is high only when both are low, and low while RSTB (RING_EN) is low or PH0 is stopped |
| rot_load | INP INN | Copy of rot_det's clock input on each of the other seven phases |
| rot_dload | INP INN | Copy of rot_det's data input on PH0 and PH3 to PH7 |

The control logic is one SystemVerilog module, `rtl/elvox_ctrl.sv`, clocked by REF_CK: the start-up
sequencer, the band search, the loop-gain calibration, lock and loss of lock, the monitor's search,
the frequency monitor and the register block (`doc/registers.md`). Its cocotb bench in `tb/` runs on
Icarus closed around the loop model's plant.

The design notes in `doc/` give the sizes and their reasons (`vco_notes.md`, `chain_notes.md`,
`refcp_notes.md`), the benches (`loop_bench.md`, `pushing.md`), the loop model (`model.md`), the
registers (`registers.md`), the design review (`design_review.rst`) and each design failure met with
its cause and fix (`failures.md`).

## Folders

| Folder | Contents |
|---|---|
| cells/, cells/top/ | SPICE subcircuits, one block a file, and the levels above |
| benches/ | Plain ngspice decks, filled with the corner's models and cells by `elvox/decks.py`; `benches/notes.toml` runs the design notes' benches |
| elvox/ | Loop and model benches (`blocks.py`, `model_bench.py` and its steps), loop model (`model.py`), measurements (`measure.py`), the logic's runner (`logic.py`), plots |
| rtl/, tb/ | Control logic and its cocotb bench |
| signoff/ | Configuration, locked limits and the pending list |
| tests/ | Tests of the measurements and the model; inputs written here are in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | Design notes, review table, failure notes and plots |
| runs/ | Recorded sign-off tables, run times, sweeps and the notes' bench runs (`runs/unconfirmed.md` lists the note figures not rerun) |
