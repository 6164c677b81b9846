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
                                                          [rot_load] on PH1..PH7
                                                          [rot_det]: PH1, PH2 sampled on PH0 -> ROT
                                                          [bias_ref]: PTAT + CTAT -> IB_*, VMID, VMIDH, VVAR, VG2
```

## Results

Each figure names the run that made it and whether it comes from the model, the schematic or an
extracted layout. Nothing is drawn yet, so every circuit figure is from the schematic, with junction
areas from the kit's device models and estimated wire loads (15 fF on each tank node). The loop bench
(`elvox/blocks.py`, described in `doc/loop_bench.md`) makes six runs at each corner: a band scan and
a tuning run of the ring with its phase tree, a trim and a pilot run of the whole loop with VTUNE
forced, then the transistor run of ten reference cycles and the settling run.

All loop figures below come from one whole signoff run (`bash .ci/run` in a fresh clone on
2026-12-20, table in `runs/table.md`, printed lines of the loop bench at each corner). Settling-run
figures have the oscillator and dividers behavioural, fitted at the corner; transistor-run figures
have every analog block on transistors.

| Row | Limit | tt | ss_hot | ff_cold | Source | Status |
|---|---|---|---|---|---|---|
| lock_typical, lock (settle_locked) | 1 | 1 (locked at 0.44 us) | 1 (0.88 us) | 1 (0.83 us) | settling run, schematic | met |
| lock_transistors_typical, lock_transistors (tran_sign_ok) | 1 | 1 | 1 | 1 | transistor run, schematic | met |
| lock_count (tran_count, ten cycles) | 32 | 32 | 32 | 32 | transistor run, schematic | met |
| lock_mode (tran_fout_ghz) | 3.96 to 4.04 GHz | 4.0035 | 4.0043 | 4.0019 | transistor run, schematic | met |
| phase_order (tran_order_ok) | 1 | 1 | 1 | 1 | transistor run, schematic | met |
| power (power_mw) | 45 mW at tt | 36.40 | 26.77 | 52.96 | transistor run, schematic | met at tt; the stretch row misses at ff_cold |
| model_agreement | 20 % | | | | model | not built |
| cover_low, cover_high, band_overlap, bandwidth, peaking, jitter, supply_jitter, ref_spur | | | | | model and block benches | not built |
| phase_spacing, phase_spacing_corners, startup, monitor | | | | | phases and monitor benches | not built |
| logic and flow rows | | | | | logic benches | not built |

Other figures of the same run:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Preset band (nearest 4.0 GHz at VMID) | 6 | 4 | 9 |
| Kvco at 4.0 GHz (MHz/V) | 248 | 244 | 161 |
| Lock voltage from the tuning run, then trimmed on the whole loop (V) | 0.587, 0.543 | 0.663, 0.610 | 0.618, 0.570 |
| Cores' load on VTUNE (pF) | 0.89 | 0.87 | 0.93 |
| Phase error at the transistor run's first edge (ps) | 144.7 | 149.2 | 141.0 |
| Adjacent spacings in the transistor run (degrees) | 44.56 to 45.30 | 44.55 to 45.40 | 44.32 to 45.49 |
| Static phase offset at the end of the settling run (ps) | 13.6 | 14.3 | 11.4 |


Rows that are not built yet are listed with their reasons in `signoff/pending`, which CI prints. The
last signoff table is kept in `runs/table.md`, and the wall time of that run in `runs/wall_time.md`.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine, with ngspice, the
ihp-sg13g2 kit under `PDK_ROOT` and Python 3.11. `signoff run signoff/elvox.toml` judges every row of
the specification at the corners tt, ss_hot and ff_cold. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

Two commands set up a fresh machine and do the work:

| Command | What it does |
|---|---|
| `make signoff` | Installs the Python packages, runs `signoff run` on each configuration in `signoff/` (the sign-off of the loop) and prints `signoff/pending` |
| `make test` | Installs the Python packages and runs the tests of the waveform measurements |

While designing, `make loop CORNER=tt` runs the loop bench alone at one corner, `make table` records the
last run's table in `runs/`, and `make plots` redraws the plots in `doc/` from the last loop run at tt.

## Blocks

Every leaf block is one subcircuit in `cells/`, with VDD and VSS as its last ports. The levels above
(`vco_ring`, `ph_tree`, `elvox_pll`) are in `cells/top/`. Bias currents follow one convention: each
block takes a 20 uA unit on its own PMOS diode (`sg13_lv_pmos` 4/1 um) from a sink in `bias_ref`, and
blocks on a shared net (16 on IB_BUF, 5 on IB_DIV) divide that net's sink equally.

| Cell | Ports | Function |
|---|---|---|
| bias_ref | EN IB_CP IB_VCO0..3 IB_BUF IB_DIV IB_MON VMID VMIDH VVAR VG2 | PTAT plus CTAT unit current, sinks and VSS-referred voltages |
| ref_buf | INP INN OUTP OUTN IB | AC-coupled CML receiver of the 125 MHz reference |
| cml2cmos | INP INN OUT | Self-biased CML to CMOS converter |
| pfd | REF_CK FB_CK UP UPB DN DNB | Tri-state detector of two sg13g2_dfrbp_1, reset delay above 150 ps |
| cp | UP UPB DN DNB HOLD HOLD_HI VMID VMIDH ICP0 ICP1 ICP2 IB_CP VCTRL | Current-steering pump with a replica amplifier, 270 to 585 uA |
| lpf | VCTRL VTUNE | R1 4.67 kohm, C1 75 pF, C2 1.75 pF, R3 2.0 kohm, C3 0.5 pF |
| vco_core | DP DN GP GN VTUNE VVAR B0 B1 B2 B3 IB EN | One core with varactor, bank, C2 and adaptive tail |
| xfmr | P1 P2 CT1 S1 S2 CT2 | Transformer pi model with Q set by `coil_q` |
| ph_buf | INP INN OUTP OUTN IB | CML phase buffer, 1.0 mA |
| div_drv | INP INN OUTP OUTN IB | CML stage between a phase buffer and the divider or its replica |
| div_load | CKP CKN | Replica of the divider's clock input behind seven of the eight div_drv |
| div2_cml | CKP CKN QP QN IB | CML divide-by-2 |
| div8_tspc | CK RSTB Q2 Q4 Q8 | Three TSPC divide-by-2 stages |
| retime | D CKP CKN QP QN IB | CML flip-flop that retimes Q8 on the 1 GHz clock |
| rot_det | PH0P PH0N PH1P PH1N PH2P PH2N ROT IB | Samples PH1 and PH2 on PH0's rising edge; ROT is high only when both are low |
| rot_load | INP INN | Copy of rot_det's clock input on each of the other seven phases |

The design notes in `doc/` give the sizes and their reasons (`vco_notes.md`, `chain_notes.md`,
`refcp_notes.md`), the loop bench (`loop_bench.md`), the design review (`design_review.rst`) and each
design failure met with its cause and fix (`failures.md`).

## Folders

| Folder | Contents |
|---|---|
| cells/, cells/top/ | SPICE subcircuits, one block a file, and the levels above |
| elvox/ | Loop bench (`blocks.py`), waveform measurements (`measure.py`), plots |
| signoff/ | Configuration, locked limits and the pending list |
| tests/ | Tests of the measurements; inputs written here are in `tests/cases/` |
| doc/ | Design notes, review table, failure notes and plots |
| runs/ | Recorded sign-off tables and run times |
