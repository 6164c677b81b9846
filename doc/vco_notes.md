# Oscillator

The oscillator is a closed ring of four LC cores (vco_core) coupled by four transformers (xfmr), as in "A Multi-Phase Coupled Oscillator Using Inductive Resonant Coupling and Modified Dual-Tank Techniques", Sections II and III. Transformer Tj carries the drain swing of core j (its primary L1, centre tap on the regulated rail VREG) onto the gates of core j+1 (its secondary L2, centre tap at VG2). The secondaries of T0 to T2 land with S1 on the N gate, and T3 lands with S1 on the P gate, so the ring needs 180 degrees in four steps. With this wiring the lower mode, in which core j+1 lags core j by 45 degrees, is the one that starts.

## Core

Each core has an NMOS cross-coupled pair (XM1, XM2) whose drains sit on DP and DN and whose gates sit on GP and GN. C2 couples each drain to the opposite gate. The two tail devices (XM3, XM4) share the pair's source node. Each tail gate takes the opposite drain's swing through C_F and its DC bias through R_b from a filtered node. Separate sources for the two sides were tried and started the ring in the 135-degree mode (see the failure notes), so the source node is shared.

The core current is set by bias_ref's 20 uA unit on IB and by nothing else. A PMOS diode on IB is mirrored twice (40 uA) into an NMOS diode at the tails' density (20 uA/um), which is filtered by 40 kohm and 2 pF and fed to the tail gates. Each tail is 44 times the diode, so the tails carry 2 x 44 x 40 uA = 3.52 mA. No switch sits in this path. EN low turns on two shunt switches instead, one pulling the tail gates to VSS and one pulling the mirror's gate to VDD, so the core then draws nothing but the IB unit.

The drain capacitance is a fixed MIM (DP to DN), a 4-bit binary bank and a MOS varactor. Each bank bit is a pair of MIM capacitors with an NMOS switch between them. Bk high switches bit k in, so code 15 is the lowest frequency. The switch nodes are biased from the inverted bit, which a small inverter in the core makes, through a divider of 50 kohm from the bit and 60 kohm to VSS (rppd). An off switch therefore rests with its nodes at 0.55 of VDD and its gate at VSS and stays off under the swing, while an on switch has its nodes at VSS and its full gate drive.

Each primary's centre tap sits on VREG, the 0.85 V rail that vreg makes from VDD for the four taps and the eight phase buffers, and keeps its own 15 pF to VSS beside the core. The 15 pF holds the tap at the harmonics, because with 3.75 pF the tap resonated with the winding and the drains lost their shape. The four capacitors add 60 pF to the rail. The drains' common mode is VREG at every corner, against VDD less about 0.17 V with the former 58 ohm feeds, so a drain peaks at 0.85 V plus its swing and the supply reaches the drains only through vreg.

Every tank and gate node carries a 15 fF estimated wire load until the layout exists.

| Item | Value | Reason |
|---|---|---|
| L1, L2, k | 2.9 nH, 8.7 nH, 0.6 | Larger L1 cuts the tank capacitance for a given band |
| C2 (Xc2p, Xc2n) | 15 fF, cap_cmim 3.1 um square | The largest value of the C2 sweep that stays in the lower mode at every corner (Resonant coupling) |
| XM1, XM2 | 40/0.13 um, 20 fingers | 44 uA/um at the tails' current |
| XM3, XM4 | 88/0.5 um each, 44 times the diode | 3.52 mA in the tails. More current lowers Kvco at ff_cold below what the pump's calibration can make up (Rail, tails and VG2) |
| Drain tap | On VREG, 15 pF to VSS, one a core | Holds the tap at the second harmonic |
| C_F, R_b | 10 fF, 20 kohm | C_F puts about 2.5 % of the drain swing on a 0.37 pF tail gate. With 30 fF the tails rectified the swing and ran away at ff_cold |
| Fixed C | 249 fF, DP to DN | Places band 8 near 4.0 GHz at tt |
| Bank | 31, 62, 124, 238 fF a side, switches 4, 8, 16, 32 um | The MSB is trimmed from 248 fF for the switch parasitics |
| Bank divider | 50 kohm from the inverted bit, 60 kohm to VSS | Off nodes rest at 0.55 of VDD. With two 50 kohm the transient's operating point failed at ss, 1.14 V, -40 C (band 3, VTUNE 0.80 V) |
| Varactor pair | 16/0.3 um, 8 fingers, gate on 280 fF, channel on 120 fF | The channel's MIM sets most of the load on VTUNE |
| Varactor feeds | 8.4 kohm from VVAR, 20 kohm from VTUNE | Both nodes settle in about 3 ns, so both carry the same share of the drains' ripple |

## Rail, tails and VG2

With the drains on VREG the drains' common mode fell by 0.18 to 0.24 V, and the largest core voltage at ff_cold band 0 moved from the drain to the gate: it is the gate-bulk peak of the pair, VG2 plus the gate swing, which the rail does not lower. The swing at ss_hot is set by the tail current and not by the drains' headroom (0.172 V a side at band 15 with the rail and 36 units against 0.178 V with the 58 ohm feeds), so the freed margin can only be spent on the tails.

Two limits stop the tails short of 0.3 V a side at ss_hot. The gate-bulk peak at ff_cold reaches 1.6 V near 56 units. Before that, the swing at ff_cold spreads the varactor's transition and lowers Kvco there: at 55 units Kvco at lock fell to 143 and 124 MHz/V at ff_cold and the calibrated bandwidth to 2.386 MHz at ICP code 7 (Failure notes). The tails are therefore 44 units, which gives the plan's 3.5 mA a core at tt.

VG2 stays on its PMOS diode of 4 um. In the copies described below, with 54 and 55 units, the gates' mean over a cycle was 0.82 V at ff_cold and 0.89 V at ss_hot and the drains' 0.81 to 0.84 V, so the drains rest near the gates and the pair stays in saturation by about a threshold. The shared source's mean was 0.26 V at ss_hot and 0.27 V at ff_cold, which keeps the tails saturated, and fewer units leave more room. Lowering VG2 moves the source down with it and puts the tails in triode at ss_hot (Failure notes).

The tail sweep below ran on copies of the ring step's deck in which a 0.85 V source stood for vreg. These copies are not in the repository, so the figures of this table are unconfirmed. The swing is read at ss_hot, band 15, VTUNE 0.30 V, and the largest core voltage and the rail's current at ff_cold, bands 3, 1 and 0 at 0.80 V.

| Tails (units) | 36 | 48 | 52 | 54 | 55 | 56 |
|---|---|---|---|---|---|---|
| Swing a side at ss_hot, band 15 (V) | 0.172 | 0.259 | 0.286 | 0.300 | 0.309 | 0.316 |
| Largest core voltage at ff_cold, band 0 (V) | 1.308 | 1.493 | 1.545 | | 1.581 | 1.593 |
| Rail's current at ff_cold (mA) | 19.5 to 20.1 | 24.0 to 24.8 | 25.4 to 26.1 | | 26.4 to 27.1 | 26.7 to 27.4 |

At ss, 1.14 V, -40 C the ring step's deck, run alone for bands 15 and 14 with vreg and the tails at 44 units (commit c870913, 200 pF on the rail), ran clean at 3.600 and 3.685 GHz (band 15, VTUNE 0.30 and 0.80 V) with 0.29 and 0.30 V a side and VREG at 0.83 V. With the 58 ohm feeds 44 units had broken up there near 11 GHz.

## Varactor

Each core has one floating pair of sg13_lv_nmos devices with rfmode=1 (XMvp and XMvn). XMvp has its gate coupled to DP through 280 fF and its source and drain coupled to DN through 120 fF, and XMvn the reverse, so each device sees the differential swing, about twice the single-ended one. The swing spreads the device's transition over about 0.4 V either side of its centre. The gates take their DC from VVAR through 8.4 kohm and the channels theirs from VTUNE through 20 kohm, so the frequency rises with VTUNE and both biases are referred to VSS.

Above the feeds' corner (about 55 MHz) both terminals follow the drains, whose taps follow VREG, so a supply ripple moves them together and little of it appears across the device. The gate feed was trimmed by .ac to the value at which that ripple is least. The feeds cost about 4 % of the swing. The gate node follows its drain by about 0.87, so its 8.4 kohm appears as about 11 kohm a side, and the channel node's 20 kohm, followed by about 0.69, as about 42 kohm. Together they are about 9 kohm a side against the tank's 400 ohm a side at Q 11.

The channel feed adds a pole near 55 MHz to the tuning path, which the loop model carries as the channel node behind R_ch (Loop model, "Filter").

With VVAR near 0.87 V the pair's transition is centred near VTUNE 0.45 V, so the slope falls above 0.65 V and Kvco is not flat over 0.30 to 0.80 V (`kvco_flatness` in `signoff/pending`). A flat Kvco wants VVAR near 1.1 V, which its pull-up can't hold in saturation at 1.14 V.

## Ring step

The model bench's ring step (elvox/oscillator.py, benches/ring_tune.sp) measures the 16 tuning curves in transients of the circuit described under "Measured". Each run is one transient from the operating point at one VTUNE level. All four tanks are kicked at the start, and the band code changes at the start of each later slot. The first slot lasts 4.5 ns. A later slot lasts 2.0 ns when only bit 0 turned off at its start and 2.25 ns after any other change, and every slot is read over its last 1.25 ns.

Within a run the codes only turn bank bits off, because a bit turned on settles only after tens of nanoseconds, once its switch nodes have slewed through the bank's bias resistors, while a bit turned off settles within 2 ns.

| Runs | VTUNE | Codes, one a slot |
|---|---|---|
| End runs, seven at each level | 0.30 and 0.80 V | 15, 14; 13, 12, 4; 11, 10, 2; 9, 8; 7, 6; 5; 3, 1, 0 |
| Inner runs, at each level | 0.40, 0.55 and 0.65 V | Each end chain that holds a reaching band, up to its last reaching band |
| Load step | 0.55 to 0.65 V | In the last inner run at 0.55 V, 5 ns after its last slot, recorded for 6 ns |

A band reaches 4.0 GHz when 4.0 GHz lies between its readings at 0.30 and 0.80 V. An inner run repeats the start and codes of its end run, so every point of a band's curve has the same history. Turning off bit 1 or above leaves a ripple of up to 5 MHz on the frequency for several nanoseconds, which reaches Kvco through the inner points and can carry a band across 4.0 GHz at the window's ends. The codes that can reach 4.0 GHz at a corner (5 to 12) are therefore read in the first slot or right after bit 0 alone has turned off, and so is band 0, which sets the top of the coverage. This takes seven chains, one more than the fewest that hold all 16 codes under the rule, and keeps each inner run to one or two slots. The run of 3, 1 and 0 writes every node of core 0 for the largest core voltage at both ends of the window.

Every reading must be a sustained oscillation: each cycle swings 0.1 V or more differentially, and the swing neither decays nor grows by more than 10 % across the window. The load step's charge is fitted over 6 ns, about two time constants of the channel feeds. On the tt record of run R0 (`runs/model_cpu.md`) the fit over 6 ns gave 0.001 pF less load and an R_ch 0.007 kohm lower than over 10 ns, and on run G's record 10 ns agreed with 16 ns within 0.001 pF and 0.003 kohm.

The end runs simulate 102 ns in all at every corner, and the inner runs one or two slots a level with the load step's 11 ns on top. At tt the step runs 17 transients of 133 ns in all, against 151 ns with slots of 2.75 ns and 192 ns with run G's schedule.

The figures below are from the schematic at tt, from the ring step run alone with each schedule and from copies of its deck. The readings of bands 8 and 9 were compared with runs that held band 9 for 20 ns and then band 8 for 5 ns at each level. Run G's schedule read band 9 after bit 2 had turned off and band 8 after bit 2 as well, and gave Kvco at lock 12 and 15 % above the held runs. The present schedule reads them first and after bit 0, and comes within 6 %.

| tt, MHz/V | Held 20 ns | Run G's schedule | Later slots of 2.75 ns | Present schedule |
|---|---|---|---|---|
| Kvco at lock, band 8 | 233.8 | 268.5 | 242.3 | 229.8 |
| Kvco at lock, band 9 | 216.6 | 242.9 | 204.8 | 204.8 |
| Least segment slope, band 8 | 180.0 | 158.8 | 166.0 | 179.1 |
| Least segment slope, band 9 | 176.0 | 172.7 | 165.6 | 165.6 |

The start and every change of bit 1 or above set off a ripple of swing and frequency with a period of about 2.7 ns, which dies out over some 6 ns. Band 9 held for 16.5 ns at 0.55 V (tt, a copy of the step's deck) settles at 3.9847 GHz from 7.3 ns on, and a reading over the first slot's window (3.25 to 4.5 ns) lies 1.8 MHz above it, one over 1.75 to 3.0 ns 21.3 MHz above it. Band 8, after bit 0 turned off at 4.5 ns, settles at 4.0201 GHz, and its reading 0.75 to 2.0 ns after the change lies 0.2 MHz below that, against 3.6 MHz above for a reading 1.5 to 2.75 ns after it. A shorter first slot therefore moves the bands read first away from those read after bit 0 and moves Kvco by up to 15 % (`runs/model_cpu.md`), and the first slot stays at 4.5 ns.

The core current has not settled within any slot. It falls with a time constant of about 5 ns after the start, from 2.892 mA a core over the first slot's window to 2.779 mA at 20 ns (tt, band 9, 0.55 V, with the 58 ohm feeds and the tails at 36 units). The step reads it at the band nearest 4.0 GHz at 0.55 V, so it depends on that band's slot.


## Resonant coupling

C2 joins each drain to the opposite gate and, with L2 and the gate's own capacitance, sets the gate-side resonance. A larger C2 pulls that resonance down toward the oscillation frequency and raises V2/V1, the gate swing that core j+1 takes from core j, as in the paper's Section II-B. V2/V1 must exceed k (L2/L1)^0.5 = 1.04. The same resonance carries the doubled mode (the 135-degree mode), in which the drains swing little and the gates fully. The paper raises C2 until that mode appears and stops short of it (Section III-A, Table II), and C2 is chosen here the same way.

The sweep is benches/c2_sweep.sp, run by `make c2-sweep` outside CI (elvox/c2_sweep.py). The script makes copies of vco_core and vco_ring whose C2 side is a parameter, and runs the ring with bias_ref and the eight phase buffers at band 0 and VTUNE 0.55 V. Band 0 is used because the doubled mode has its most gain where the tank capacitance is least. The transients last 15 ns, and their figures come from the last 3 ns.

| Run | Stimulus | Result |
|---|---|---|
| Tank | .ac with EN low, 1 A between D0P and D0N | Tank resonance, Q and resistance, and the gate-side resonance as the upper peak of the drain impedance |
| From rest | 20 fC in 20 ps into D0P, each sign | The mode that wins when both grow from one broadband kick |
| Burst | 3 mA at the gate-side resonance across core 0's drains, decaying in 3 ns | Whether a ring started in the doubled mode stays there |

The mode is the larger of the drain's spectral lines below and above 6 GHz. V2/V1 is averaged over the four transformers. The noise column of the record is Leeson's formula at 1 MHz with the tank run's Q and resistance, the measured drain amplitude, a noise factor of 2 and 6 dB for four coupled cores. It follows Q and swing against C2 and is not a phase-noise figure. A corner stops at its first failing value.

The sweep's table is recorded in `runs/c2_sweep.md` and plotted in doc/c2_sweep.png (`ELVOX_C2_FF=15,30,60 make c2-sweep`, schematic, c2_sweep deck, band 0, commit e32f671, whose cells are those of run J, 7.8 CPU-minutes and 70,880 accepted time points). C2 is the largest swept value that stays in the lower mode from both kicks and after the burst at every corner. At 30 fF the ring starts in the lower mode from either kick at every corner, but once started in the doubled mode it stays there at tt and ff_cold. At 60 fF it stays in the doubled mode after the burst at ss_hot, and tt and ff_cold were not run there. At 15 fF every corner returns to the lower mode from the burst, with V2/V1 of 1.28 to 1.31 at band 0, a gate-side resonance at 11.0 GHz and a core current of 3.21 to 3.81 mA. The same sweep on the cells of commit d6d7b79 (58 ohm feeds, tails at 36 units) also chose 15 fF, and there 60 fF started the doubled mode from rest at tt.

## Biases from bias_ref

VVAR and VG2 are made in bias_ref from the reference and are referred to VSS. VVAR is a PMOS follower whose gate sits on an NMOS diode fed by one unit, so VVAR is two gate-source drops above VSS and moves little with the unit current. VG2 is a PMOS diode fed by two units. The pull-ups of both, and the diode's feed, are PMOS copies of a weak-inversion PMOS diode (240 by 6 um, 0.08 uA/um) whose current comes from a copy of the unit sink. They saturate with about 0.1 V across them, which keeps VDD out of the outputs at 1.14 V. VVAR's four pull-ups take their gate from a second copy of that diode on its own copy of the unit sink, with a PMOS of 3 by 0.5 um in its diode loop whose gate is the follower's filtered gate. That PMOS holds the copy's drain 28 mV above VVAR at ss_hot and 36 mV below it at ss, 1.14 V, -40 C, referred to VSS, so the copy's drain-source voltage follows VDD exactly as the pull-ups' does and their output conductance no longer reaches their current. With the copy's drain at VDD less its own gate-source voltage, as VG2's pull-ups still have it, a 20 mV DC step at ss_hot raised the pull-ups' current by 9.5 %/V against 4.0 %/V in the diode, and the difference is the output conductance. The copy of the unit sink has its gates filtered (100 kohm and 2 pF), because bias_ref's own unit and cascode nodes follow VDD above 1 MHz. The follower's gate is filtered the same way (50 kohm and 2 pF).

The cores' eight gate feeds couple about 2.2 pF from the drains into VVAR, and the drains sit on VREG through the coils' centre taps. As a capacitive divider, 3 % of a ripple needs 2.24 pF x (1/0.03 - 1) = 72 pF or more on VVAR. VVAR is therefore held by an inverted MOS capacitor of 200 pF (XMcvar, 320 devices of 10 by 5 um, 16,000 um2 at about 12.4 fF/um2) and VG2 by one of 50 pF (XMcg2). They take over from the follower and the diode from about 0.5 MHz up. The MOS capacitors' gate leakage is largest at ff_cold and small against the follower's 80 uA.

The notes bench bias_ac (`make bench-notes JOB=bias_ac`, schematic) holds bias_ref and vreg with the ring at rest at band 8 as their load, VTUNE on VMID, and drives VDD by .ac from 100 kHz to 50 MHz. Each entry is the node's movement as a share of the VDD ripple, on the present cells (commit e32f671).

| bias_ac | VVAR (V) | VVAR at 0.1, 1, 10, 50 MHz (%) | Worst (%) | VG2 at 0.1, 1, 10, 50 MHz (%) | Worst (%) |
|---|---|---|---|---|---|
| tt | 0.888 | 0.88, 1.22, 0.43, 0.35 | 1.41 | 1.96, 1.66, 0.57, 0.54 | 2.13 |
| ss_hot | 0.870 | 1.11, 1.32, 0.53, 0.37 | 1.74 | 4.20, 2.55, 0.76, 0.70 | 4.20 |
| ff_cold | 0.858 | 0.85, 1.32, 0.37, 0.34 | 1.41 | 1.65, 1.69, 0.50, 0.50 | 1.92 |
| ss_hot at -40 C | 1.032 | 9.92, 9.88, 2.04, 1.17 | 10.72 | 3.66, 2.15, 0.63, 0.57 | 3.66 |

VVAR and VG2 meet 3 % at tt and ff_cold. VG2 misses it at ss_hot, where about 0.23 V is left across its pull-up, and both miss it at the slow, cold crossing, where VVAR sits at 1.03 V with about 0.11 V across its pull-ups (bias_supply_rejection in `signoff/pending`). There the pull-ups leave saturation, and the copy's drain, 36 mV below VVAR, does not follow them far enough. A 2 um PMOS puts the copy's drain 90 mV above VVAR at ss_hot and overcorrects (VVAR's DC share -1.3 % at ss_hot and -8.0 % at the crossing, hand runs at commit ab66972 whose decks are not in the repository).

The pushing step measures the same transfers with the phase buffers in place (`transfer_vvar_pct`, `transfer_vg2_pct`), and those are the figures the pushing model uses (Supply pushing).

## Regulated rail

The four coil taps and the eight phase buffers are fed from VREG, which vreg makes from VDD at
0.85 V. The rail is set at 0.85 V because it leaves the pass device 0.29 V at 1.14 V, enough to
keep a device of a few millimetres saturated at 25 mA.

The pass device is a PMOS of 4 mm at 0.13 um (400 devices of 10 um, four fingers each). Its gate
sits on a PMOS diode of 70 um, the same device at 1/57 of the width, and an NMOS sink from the OTA's
output sets the diode's current. The diode holds the gate at a fixed gate-source voltage, so the gate
follows VDD and only the pass device's output conductance and the loop carry a ripple to the rail. A
50 uA bleed into the diode node keeps the sink's gate above 0.35 V at 5 mA. The OTA is a PMOS pair
whose body sits on its tail, comparing VREFR (0.35 V) with the rail divided by 60 and 42 kohm, with
1 pF across the upper resistor. Its load carries 3.5 kohm and 4.9 pF to VSS, so that its gain falls to
about 0.85 above 9 MHz and the rail's 600 pF of inverted NMOS (XMcreg, 48,000 um2) sets the dominant
pole. The loop crosses at 13 to 18 MHz at 5 mA and at 21 to 31 MHz at 25 mA. vreg draws about 85 uA
of its own (bias 10 uA, tail 15 uA, bleed 50 uA, divider 8 uA) plus the diode's 1/57 of the load.
EN low turns the bias off and pulls the gate to VDD, and the rail falls with its load. With EN
low and 170 ohm on the rail, hand runs (commit 6d51b56, decks not in the repository) give 27 uV
and 0.18 uA at tt, and 8.7 mV and 53 uA at ff, 1.26 V, 125 C, where the 4 mm device leaks.

A source follower from the OTA to the gate, as first planned, does not fit. With its source on the
gate at VDD - 0.55 V and its bulk on VSS, an NMOS follower drops about 0.5 V, so the OTA's output
would have to sit above VDD at 1.2 V (Design failures, Regulated rail).

The pass device's width comes from the notes bench pass (`make bench-notes JOB=pass`, schematic,
benches/vreg_pass.sp), which holds the drain at 0.85 V and reads Vds - Vdsat where the device
carries 25 mA.

| Width | ss_hot (1.14 V, 125 C) | ss_hot at -40 C |
|---|---|---|
| 2 mm | 39.3 mV | 101.4 mV |
| 3 mm | 64.5 mV | 124.4 mV |
| 4 mm | 78.8 mV | 137.5 mV |

A rail 3 % high takes another 26 mV, which leaves 3 mm at 39 mV and 4 mm at 53 mV, so 4 mm is
used.

VREFR is made in bias_ref from two substrate pnps (pnpMPA), one and eight in parallel, in two
branches of equal current. The difference of their emitter voltages across 16 kohm gives the PTAT
share, and each emitter voltage across 160 kohm the CTAT share, so VREFR is 43 kohm times the branch
current and depends on rppd ratios and the pnps alone. The branch OTA senses three quarters of each
emitter voltage, which keeps its pair saturated from -40 to 125 C, and has 4 pF on its output. A
start-up pulls that output down until the branches carry 3.3 uA, against 7.3 to 9.1 uA in
operation; its threshold is a sixteenth of the unit current, which moves little with temperature.
Each emitter node carries 0.29 pF, which slows the branches' turn-on when the start-up lets go.
VREFR reaches vreg through 50 kohm with 5 pF. A mix of the unit loop's PTAT current and a
gate-source voltage, weighted for the least spread, moved 9 % over the corners and crossings in hand
runs, because the gate-source voltage moves with the process and the weak-inversion loop's PTAT
voltage 8 % between ss and ff at 125 C (Design failures, Regulated rail).

The notes bench bias on the present bias_ref (commit e32f671) gives VMIDL, VMID, VMIDH, VG2 and the
unit current of the bias_ref before VREFR (commit 4b6deb4, Reference path, detector, pump, filter and
bias) to the last printed digit at tt, ss_hot and ff_cold, and VVAR up to 2 mV higher, from its own
pull-up reference. bias_ref's own current is 0.578, 0.561 and 0.605 mA, 63 to 76 uA more than
before.

The model bench's vreg step (`make deck STEP=vreg CORNER=...`, schematic, benches/vreg_ac.sp and
benches/vreg_start.sp) runs bias_ref and vreg with a sink of kit NMOS mirrored from 50 uA as the
load, 5 or 25 mA. It reads the operating point, the supply's transfer to the rail by .ac, the loop
gain on a copy of vreg whose pair's gate is moved onto a 1 V AC source in series with the divider,
the rail's noise by .noise, and the start after an EN edge and after a 1 us supply ramp, each judged
against the .ac deck's operating point. The margin is read by voltage injection alone, which reads it
8 to 11 degrees high (design review, row 49). The figures below are from the step run alone at commit
e32f671, on the present cells with 600 pF on the rail, at 5 mA then 25 mA where two are given:

| vreg step | tt | ss_hot | ff_cold | ss_hot at -40 C | ff_cold at 1.14 V, 125 C |
|---|---|---|---|---|---|
| VREG (V) | 0.8524, 0.8436 | 0.8554, 0.8437 | 0.8507, 0.8434 | 0.8534, 0.8455 | 0.8588, 0.8466 |
| VREFR (V) | 0.3505 | 0.3513 | 0.3500 | 0.3525 | 0.3504 |
| Pass device's Vds - Vdsat at 25 mA (mV) | 176.5 | 85.9 | 257.9 | 141.9 | 76.2 |
| Rejection at 0.1, 1, 3 MHz, 5 mA (dB) | 40.8, 31.4, 23.9 | 26.9, 28.3, 24.3 | 35.4, 31.1, 25.5 | 26.0, 24.8, 19.9 | 27.1, 30.6, 27.5 |
| Rejection at 0.1, 1, 3 MHz, 25 mA (dB) | 36.9, 25.5, 18.8 | 25.5, 21.7, 16.0 | 36.4, 26.9, 21.0 | 26.3, 20.9, 16.0 | 26.4, 26.0, 19.3 |
| Phase margin (degrees) | 64.2, 81.0 | 66.4, 86.8 | 61.5, 78.5 | 72.1, 85.1 | 58.1, 81.5 |
| Crossover (MHz) | 15.2, 26.6 | 12.9, 21.0 | 17.5, 30.7 | 14.3, 27.9 | 14.4, 22.3 |
| Noise at 0.1, 1, 10 MHz, 25 mA (nV/rtHz) | 615, 169, 29 | 709, 164, 30 | 536, 175, 29 | 584, 137, 25 | 666, 212, 34 |
| Settling to 1 % after EN, after the ramp (us) | 2.53, 3.10 | 3.19, 3.68 | 2.18, 2.53 | 3.37, 3.69 | 2.07, 2.48 |
| CPU seconds, accepted time points of the step | 6.9, 448 | 6.0, 429 | 8.4, 466 | 15.8, 461 | 6.7, 429 |

At the three corners these are run J's figures to the printed digit. The rail carries 600 pF because
the capacitor divides the ripple with the pass device's output conductance above the loop's
crossing. With 200 pF (16,000 um2, commit da6c05e) the loop crossed at 28 to 66 MHz and the rail
followed VDD by 34 % at 25 MHz and 52 % at 50 MHz (ss_hot, 25 mA); with 600 pF it follows by 29 % and
27 % (vreg step at ss_hot, commit fc451c9). The ring's 25 and 50 MHz supply tones fell from 21.0 and
30.3 to 13.5 and 13.3 MHz/V at tt and from 19.4 and 31.2 to 7.1 and 7.6 MHz/V at ff_cold, and at
ss_hot read 22.2 and 22.7 against 26.0 and 17.4 (pushing step, commit fc451c9). The rejection to
3 MHz moved by 0.5 dB or less and the start by 0.01 us or less.

The rail rises by about 1 % from 25 to 5 mA and spreads from 0.8434 to 0.8588 V. Its start never
overshoots its final value, every start ends within 0.002 % of the operating point, and the pass
device's terminals stay within VDD of each other (1.26 V at most). The rejection is 20 dB or more
at 0.1 and 1 MHz in every run, and at 3 MHz at 5 mA except at ss, 1.14 V, -40 C (19.9 dB). At 3 MHz
and 25 mA it reaches 20 dB at ff_cold only, and is 16.0 dB at the least (ss_hot and ss_hot at -40 C).
The noise below 1 MHz is VREFR's, carried to the rail with a gain of 2.43; a .noise
summary at 100 kHz and tt, run by hand on the step's deck, puts most of it in bias_ref's pnp branches
and their OTA. The step writes `vreg_`-named figures (model bench output): `vreg_v`, `vreg_load_ma`,
`vreg_vrefr_v`, `vreg_headroom_mv`, `vreg_reject5_db`, `vreg_reject25_db`, `vreg_pm_deg`,
`vreg_crossover_mhz`, `vreg_noise5_nv`, `vreg_noise25_nv`, `vreg_start_peak_v`,
`vreg_start_stress_v`, `vreg_settle_us`, `vreg_end_pct` and `vreg_cpu_s`.

## Load on VTUNE

The four cores load VTUNE through their varactor channels. The notes bench vtune_ac (`make bench-notes JOB=vtune_ac`, schematic) drives VTUNE by .ac at 1 MHz with the ring at rest at band 8, biased by bias_ref, and takes the load as the current's imaginary part over the angular frequency.

| vtune_ac, four cores, commit e32f671 | VTUNE 0.30 V | 0.55 V | 0.80 V |
|---|---|---|---|
| tt | 1.574 pF | 1.237 pF | 1.173 pF |
| ss_hot | 1.635 pF | 1.337 pF | 1.267 pF |
| ff_cold | 1.505 pF | 1.114 pF | 1.080 pF |

At the loop's frequencies the channel nodes have settled, so the load is C_fast + C_ch. The ring step fits the same load from the charge that a 0.1 V step on a running ring takes over 16 ns (`vtune_load_pf`, `vtune_c_fast_pf`, `vtune_c_ch_pf`, `vtune_r_ch_kohm`), and those are the figures that the loop model uses. C3 in cells/lpf.spice is 0.1 pF, so that R3 with C3 and this load gives 2.4 to 3.5 ns.

## Measured figures

The model bench's ring step (benches/ring_tune.sp, `make deck STEP=ring CORNER=...`, schematic) runs bias_ref, vreg, vco_ring with its four cores and transformers, ph_tree with the first div2_cml as the driver's load and 30 fF a side on every phase. It starts the ring with short kicks into all four tanks, each core 31 ps after the one before, and then steps the band code within the transient. Every band is measured at VTUNE 0.30 and 0.80 V, and the bands that reach 4.0 GHz also at 0.40, 0.55 and 0.65 V. Swing a side is half of one drain's peak-to-peak.

| Figure (model bench, ring step) | Meaning | Where recorded |
|---|---|---|
| `cover_lo_ghz`, `cover_hi_ghz` | Lowest and highest frequency reached continuously from 4.0 GHz | rows cover_low and cover_high in `runs/table.md` and `runs/values.csv` |
| `overlap_frac` | Overlap of each adjacent pair of bands as a fraction of their step | row band_overlap |
| `core_vmax_v` | Largest voltage between two terminals of any core device at band 0 | row core_stress (the project's own, 1.6 V) |
| `kvco_mhz_per_v`, `kvco_flat_pct`, `kvco_min_mhz_per_v` | Kvco at each reaching band's lock point, its deviation over 0.30 to 0.80 V and its least value | model bench output, `signoff/pending` (kvco_flatness) |
| `core_ma`, `ring_swing_min_v` | Current of one core (its tails and its own VDD share) and least drain swing a side over the bands | model bench output, `signoff/pending` (ring_swing_ss_hot) |
| `vtune_load_pf` | Cores' load on VTUNE at the loop's frequencies | model bench output |
| `vreg_ring_v`, `vreg_ring_ma` | VREG's mean and the rail's load (the core tails and the phase buffers' tails, read as channel currents) at the band nearest 4.0 GHz at 0.55 V | model bench output |

The table gives the ring step's figures from run J (`bash .ci/run`, commit 11f6840, schematic), whose cells are the present ones: the taps and the phase buffers on VREG with 600 pF on the rail, the tails at 44 units and VVAR's pull-ups on their own reference. The figures of run I, with the 58 ohm feeds and the tails at 36 units, are given beside them. Kvco's flatness and least value are given over both reaching bands.

| Ring step | Run J: tt | ss_hot | ff_cold | Run I: tt, ss_hot, ff_cold |
|---|---|---|---|---|
| `cover_lo_ghz`, `cover_hi_ghz` | 3.708, 4.433 | 3.621, 4.354 | 3.811, 4.504 | 3.704, 3.613, 3.823; 4.473, 4.374, 4.571 |
| `overlap_frac`, least | 0.468 | 0.568 | 0.535 | 0.614, 0.788, 0.785 |
| `kvco_mhz_per_v` at the reaching bands | 197, 157 | 222, 178 | 173, 150 | 230 and 205, 262 and 211, 206 and 159 |
| `kvco_flat_pct` | 17.9 to 18.2 | 21.1 to 23.9 | 14.9 to 18.2 | 22 to 25, 31 to 34, 10 to 12 |
| `core_ma` | 3.55 | 3.20 | 3.91 | 2.89, 2.60, 3.21 |
| `ring_swing_min_v` | 0.331 | 0.232 | 0.425 | 0.261, 0.178, 0.338 |
| `core_vmax_v` | 1.397 | 1.368 | 1.425 | 1.397, 1.289, 1.531 |
| `vreg_ring_v` | 0.829 | 0.836 | 0.827 | |
| `vreg_ring_ma` | 20.5 | 18.8 | 22.8 | |

The least Kvco over the window is 137.6 to 159.2 MHz/V over the three corners in run J, against 152 to 179 in run I. The larger swing spreads the varactor's transition further, so Kvco is lower than in run I at every corner, flatter at tt and ss_hot and less flat at ff_cold. The core current is 9.9 % under its tt value at ss_hot and 10.1 % over it at ff_cold. VREG reads 0.83 to 0.84 V in the ring against its 0.85 V, because each run starts the ring from the operating point and the rail still recovers from the ring's start within the reading windows (`vreg_ring_sag` in `signoff/pending`).

The largest core voltage is the gate-bulk voltage of the cross-coupled pair at ff_cold band 0. Every run of the ring step ends in the lower mode with core j+1 lagging core j by 45 degrees, and the loop bench's transistor run checks mode and order from a one-tank kick (`tran_fout_ghz`, `tran_order_ok`).

## Open items

The varactors' channel MIMs couple VTUNE to the drains by about 1 pF in the ring, so in the closed loop VTUNE carries part of the supply ripple. The pushing benches hold VTUNE through 10 ohm and do not see this path, and the loop model does not contain it.

These are listed in `signoff/pending` with their figures: Kvco flatness (kvco_flatness), the swing at ss_hot against 0.3 V a side (ring_swing_ss_hot), and the ring's start from rest with no kick (ring_start_rest). The swing at ss_hot is held at 0.231 V a side by Kvco at ff_cold (Rail, tails and VG2), so the rest of it needs amplitude control or a wider range of pump codes.
