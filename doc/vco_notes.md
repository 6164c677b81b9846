# Oscillator

The oscillator is a closed ring of four LC cores (vco_core) coupled by four transformers (xfmr), as in "A Multi-Phase Coupled Oscillator Using Inductive Resonant Coupling and Modified Dual-Tank Techniques", Sections II and III. Transformer Tj carries the drain swing of core j (its primary L1, centre tap fed from VDD through 58 ohm) onto the gates of core j+1 (its secondary L2, centre tap at VG2). The secondaries of T0 to T2 land with S1 on the N gate, and T3 lands with S1 on the P gate, so the ring needs 180 degrees in four steps. With this wiring the lower mode, in which core j+1 lags core j by 45 degrees, is the one that starts.

## Core

Each core has an NMOS cross-coupled pair (XM1, XM2) whose drains sit on DP and DN and whose gates sit on GP and GN. C2 couples each drain to the opposite gate. Two tail devices (XM3, XM4) share the pair's source node. Each tail gate takes the opposite drain's swing through C_F and its DC bias through R_b from a filtered node.

The core current is set by bias_ref's 20 uA unit on IB and by nothing else. A PMOS diode on IB is mirrored twice (40 uA) into an NMOS diode at the tails' density (20 uA/um), which is filtered by 40 kohm and 2 pF and fed to the tail gates. Each tail is 36 times the diode, so the tails carry 2 x 36 x 40 uA = 2.88 mA. No switch sits in this path. EN low turns on two shunt switches instead, one pulling the tail gates to VSS and one pulling the mirror's gate to VDD, so the core then draws nothing but the IB unit.

The drain capacitance C1 is a fixed MIM (DP to DN), a 4-bit binary bank and a MOS varactor. Each bank bit is a pair of MIM capacitors with an NMOS switch between them. Bk high switches bit k in, so code 15 is the lowest frequency. The switch nodes are biased from the inverted bit, which is made by a small inverter in the core, through a divider of 50 kohm from the bit and 60 kohm to VSS (rppd). An off switch therefore rests with its nodes at 0.55 of VDD and its gate at VSS and stays off under the swing, while an on switch has its nodes at VSS and its full gate drive.

The varactor is a floating pair of sg13_lv_nmos devices with rfmode=1. XMvp has its gate coupled to DP and its source and drain coupled to DN, and XMvn the reverse, so each device sees the differential swing. The gates take their DC from VVAR through 8.4 kohm and the channels theirs from VTUNE through 20 kohm, so the frequency rises with VTUNE and both biases are referred to VSS. Above the feeds' corner (about 55 MHz) both terminals follow the drains, whose taps follow VDD, so a supply ripple moves them together. The two feeds have the same time constant for that reason. Every tank and gate node carries a 15 fF estimated wire load until the layout exists.

| Item | Value | Reason |
|---|---|---|
| L1, L2, k | 2.9 nH, 8.7 nH, 0.6 | Larger L1 cuts the tank capacitance for a given band |
| C2 | 15 fF | The largest value of the sweep (below) that stays in the lower mode with margin at every corner. A larger C2 moves the gate-side resonance toward the oscillation frequency and invites the doubled-frequency mode (paper, Section III-A) |
| XM1, XM2 | 40/0.13 um, 20 fingers | 36 uA/um at the tails' current |
| XM3, XM4 | 72/0.5 um each, 36 times the diode | 2.88 mA in the tails, raised from 2.56 mA with the drain taps' resistors (see "Peak voltage, third attempt") |
| Drain tap | 58 ohm rppd from VDD, 15 pF to VSS, one a core | Lowers the drains' common mode by about 0.17 V at tt so that the peaks stay under 1.6 V at ff_cold band 0 |
| C_F, R_b | 10 fF, 20 kohm | C_F puts about 3 % of the drain swing on a 0.3 pF tail gate (8.7 mV against 0.23 V at tt). With 30 fF the tails rectified the swing and ran away at ff_cold |
| Fixed C | 249 fF, DP to DN | Places band 8 near 4.0 GHz |
| Bank | 31, 62, 124, 238 fF a side, switches 4, 8, 16, 32 um | The MSB is trimmed from 248 fF for the switch parasitics |
| Varactor pair | 16/0.3 um, 8 fingers, gate on 280 fF, channel on 120 fF | The channel's MIM sets most of the load on VTUNE (see "Varactor, third attempt") |
| VVAR, VG2 | 0.87 V, 0.84 V at tt | VVAR is held low enough for its pull-up to stay saturated at 1.14 V. VG2 leaves about 0.3 V across the tails |

## Shared source node

The paper gives each side its own tail source. Here the sources were separated and joined by a MIM capacitor so that each tail alone sets its side's DC current. With 2 pF the ring started in the 135-degree mode at 8.7 GHz even with a kick. With 6 pF it ran in the lower mode when kicked, but from rest at tt band 15 it started in the 135-degree mode at 8.5 GHz, whereas the shared node started in the lower mode. The capacitor also left the sources' common second harmonic in place (107 mV against 124 mV for the shared node, both at 3.55 mA, tt, band 8), because the two sources still move together at twice the frequency. The shared node is therefore kept. At 2.5 mA its second harmonic is 76 mV (tt, band 8, VTUNE 0.80 V), against 0.24 V in the first loop. The ring's noise has not been compared between the two arrangements.

## Bias from bias_ref

VVAR and VG2 are made in bias_ref from the reference and are referred to VSS. VVAR is a PMOS follower whose gate sits on an NMOS diode fed by one unit, so VVAR is two gate-source drops above VSS and moves little with the unit current. VG2 is a PMOS diode fed by two units. The pull-ups of both, and the diode's feed, are PMOS copies of a weak-inversion PMOS diode (0.25 uA/um) whose current comes from a copy of the unit sink. They saturate with about 0.1 V across them, which keeps VDD out of the outputs at 1.14 V. The copy of the unit sink has its gates filtered (100 kohm and 2 pF), because bias_ref's own unit and ncas nodes follow VDD above 1 MHz. The follower's gate is filtered the same way (50 kohm and 2 pF).

VVAR is held near 0.87 V. At 1.06 V, where the varactor sections would sit best, the pull-up leaves saturation at 1.14 V and VVAR moves by 0.48 of the VDD ripple at ss_hot.

Supply rejection was measured by .ac from VDD on bias_ref alone, with four core strings and four IB diodes as loads. Each entry is the node's movement as a fraction of the VDD ripple.

| Node | Corner | 100 kHz | 1 MHz | 10 MHz | 50 MHz |
|---|---|---|---|---|---|
| VVAR | tt | 1.9 % | 3.1 % | 5.6 % | 5.2 % |
| VVAR | ss_hot | 5.1 % | 4.9 % | 6.0 % | 5.1 % |
| VVAR | ff_cold | 1.6 % | 2.8 % | 5.3 % | 5.3 % |
| String, 0.71 VVAR | tt | 1.3 % | 2.2 % | 3.9 % | 3.5 % |
| String, 0.71 VVAR | ss_hot | 3.6 % | 3.5 % | 4.3 % | 3.4 % |
| String, 0.71 VVAR | ff_cold | 1.2 % | 2.0 % | 3.8 % | 3.6 % |
| VG2 | tt | 3.2 % | 5.2 % | 5.5 % | 3.0 % |
| VG2 | ss_hot | 10.5 % | 10.6 % | 6.1 % | 3.2 % |
| VG2 | ff_cold | 2.7 % | 4.7 % | 6.1 % | 3.2 % |

The first loop's VVAR moved by 69 % and its string by 21 to 26 %. The 3 % target is still missed at most points. A VG2 follower on the VVAR reference met it better (1.3 to 3.7 %), but it sat at 0.80 V at ss_hot, the tails left saturation and the drain amplitude at band 15 fell to 0.06 V.

## Measured

The figures in this section were taken with the three staggered sections that preceded the floating pair, and those of the pair are under "Varactor, third attempt". They come from the schematic, in a deck built like the model bench's ring deck: bias_ref, vco_ring with its four cores and transformers, ph_tree, one div2_cml as the driver's load, 30 fF a side on every phase, VTUNE through 10 ohm, a 0.4 ns current kick into D0P, 5 ps time points. The ring's own VDD source gives the core current (a quarter of it). The model bench's ring step, benches/ring_tune.sp, run by `make deck STEP=ring CORNER=tt`, uses the same circuit but now starts the ring with short kicks into all four tanks, each core 31 ps after the one before, so that the ring starts in its own mode within about 2 ns. Swing a side is half of one drain's peak-to-peak, as the ring step measures it.

| Corner, band 8, VTUNE 0.55 V | Core current (mA) | Against tt |
|---|---|---|
| tt | 2.47 | |
| ss_hot | 2.35 | -4.9 % |
| ff_cold | 2.69 | +8.8 % |
| ss_hot at -40 C | 2.33 | -5.5 % |
| ff_cold at 1.14 V and 125 C | 2.75 | +11.6 % |
| tt at 1.14 V and -40 C | 2.46 | -0.4 % |

Every run above ran in the lower mode with core j+1 lagging core j by 45.0 degrees. VVAR falls with temperature, as the varactors' threshold does, because it is made of gate-source drops (0.69 V at ff_cold, 1.14 V, 125 C, against 1.01 V at ss_hot, -40 C).

| Corner and band | f at VTUNE 0.55 V (GHz) | Core current (mA) | Swing a side (V) |
|---|---|---|---|
| tt, band 8 | 3.974 | 2.47 | 0.23 |
| tt, band 15 | 3.711 | 2.47 | 0.22 |
| ff_cold, band 0 | 4.37 at 0.30 V, 4.50 at 0.80 V | 2.71 | 0.30 |
| ss_hot, band 15 | 3.616 | 2.29 | 0.15 |

At ff_cold band 0 the largest voltages are 1.593 V drain-bulk, 1.323 V drain-source, 1.232 V gate-drain and 0.791 V gate-source on XM1 (XM2 1.594 V drain-bulk), 1.566 V on the bank's off switches and 1.201 V gate-bulk on the varactors. The core's load on VTUNE, four cores at rest by .ac at tt, is 1.20 pF at 0.30 V, 0.55 pF at 0.55 V and 0.49 pF at 0.80 V.

| Band 8 | f at 0.30, 0.55, 0.80 V (GHz) | Kvco 0.30 to 0.55 V (MHz/V) | Kvco 0.55 to 0.80 V (MHz/V) |
|---|---|---|---|
| tt | 3.910, 3.974, 4.000 | 256 | 101 |
| ss_hot | 3.825, 3.882, 3.901 | 226 | 76 |
| ff_cold | 4.011, 4.080, 4.108 | 276 | 113 |

Band 8 tops out at 4.000 GHz at tt and misses 4.0 GHz at ss_hot, so the search lands on a lower code there, and at ff_cold it reaches 4.0 GHz below 0.30 V, so a higher code is used. Coverage spans at least 3.58 to 4.50 GHz (ss_hot band 15 to ff_cold band 0), so 3.90 to 4.10 GHz is inside the 16 bands at every corner, but the overlaps of all adjacent bands have not been measured here.

The ring step at tt (benches/ring_tune.sp, every band) gives coverage from 3.651 to 4.387 GHz, adjacent overlaps of 0.71 to 2.16 of a step, and two bands reaching 4.0 GHz with Kvco at lock of 315 and 288 MHz/V. Inside 0.30 to 0.80 V their Kvco falls to 35 MHz/V (82 and 84 % from its value at VMID). Its core current is 2.49 mA, its largest core voltage 1.481 V, its least swing 0.21 V a side and the four cores' load on VTUNE 0.61 pF. The ring step at ss_hot gives coverage from 3.575 to 4.284 GHz, adjacent bands overlapping by 0.48 to 1.46 of a step, and two bands reaching 4.0 GHz, with Kvco at lock of 293 and 264 MHz/V. Inside 0.30 to 0.80 V their Kvco falls to 28 MHz/V (114 and 134 % from its value at VMID). Its core current is 2.35 mA, its largest core voltage 1.377 V (band 0) and its least swing 0.148 V a side.

Without a kick, the ring started from rest in the lower mode at tt band 15 (lag 46.8 degrees, still growing at 14 ns), and nothing grew from the simulator's rest point at ss_hot band 15 within 16 ns (both with tails 33 times the diode). At ff_cold band 0 it started from rest in the 135-degree mode at 9.16 GHz and stayed there (0.11 V amplitude at 14 ns), while a 4 fC kick, a twentieth of the bench's, gave the lower mode. The 135-degree mode therefore has gain at ff_cold band 0, and the startup row is expected to fail there until that is removed.

## Ring step

The model bench's ring step (elvox/oscillator.py, benches/ring_tune.sp) measures the 16 tuning curves in transients of the circuit described under "Measured". Each run is one transient from the operating point at one VTUNE level. All four tanks are kicked at the start, and the band code changes at the start of each later slot. The first slot lasts 4.5 ns and each later slot 2.75 ns, and every slot is read over its last 1.25 ns, so a reading begins 1.5 ns after a change of code.

Within a run the codes only turn bank bits off, because a bit turned on settles only after tens of nanoseconds, once its switch nodes have slewed through the bank's bias resistors, while a bit turned off settles within 2 ns.

| Runs | VTUNE | Codes, one a slot |
|---|---|---|
| End runs, seven at each level | 0.30 and 0.80 V | 15, 14; 13, 12, 4; 11, 10, 2; 9, 8; 7, 6; 5; 3, 1, 0 |
| Inner runs, at each level | 0.40, 0.55 and 0.65 V | Each end chain that holds a reaching band, up to its last reaching band |
| Load step | 0.55 to 0.65 V | In the last inner run at 0.55 V, 5 ns after its last slot, recorded for 10 ns |

A band reaches 4.0 GHz when 4.0 GHz lies between its readings at 0.30 and 0.80 V. An inner run repeats the start and codes of its end run, so every point of a band's curve has the same history. Turning off bit 1 or above leaves a ripple of up to 5 MHz on the frequency for several nanoseconds, which reaches Kvco through the inner points and can carry a band across 4.0 GHz at the window's ends. The codes that can reach 4.0 GHz at a corner (5 to 12) are therefore read in the first slot or right after bit 0 alone has turned off, and so is band 0, which sets the top of the coverage. This takes seven chains, one more than the fewest that hold all 16 codes under the rule, and keeps each inner run to one or two slots. The run of 3, 1 and 0 writes every node of core 0 for the largest core voltage at both ends of the window.

Every reading must be a sustained oscillation: each cycle swings 0.1 V or more differentially, and the swing neither decays nor grows by more than 10 % across the window. The load step's charge is fitted over 10 ns, about three time constants of the channel feeds. On run G's tt record the fit over 10 ns gave the same load within 0.001 pF and R_ch within 0.003 kohm as over 16 ns.

The end runs simulate 114 ns in all at every corner, and the inner runs one or two slots a level with the load step's 15 ns on top. At tt the step runs 17 transients of 151 ns in all, against 18 of 192 ns with run G's schedule.

The figures below are from the schematic at tt, from the ring step run alone with each schedule and from copies of its deck. The readings of bands 8 and 9 were compared with runs that held band 9 for 20 ns and then band 8 for 5 ns at each level. Run G's schedule read band 9 after bit 2 had turned off and band 8 after bit 2 as well, and gave Kvco at lock 12 and 15 % above the held runs. The present schedule reads them first and after bit 0, and comes within 6 %.

| tt, MHz/V | Held 20 ns | Run G's schedule | Present schedule |
|---|---|---|---|
| Kvco at lock, band 8 | 233.8 | 268.5 | 242.3 |
| Kvco at lock, band 9 | 216.6 | 242.9 | 204.8 |
| Least segment slope, band 8 | 180.0 | 158.8 | 166.0 |
| Least segment slope, band 9 | 176.0 | 172.7 | 165.6 |

The core current has not settled within any slot. It falls with a time constant of about 5 ns after the start, from 2.892 mA a core over the first slot's window to 2.779 mA at 20 ns (tt, band 9, 0.55 V). The step reads it at the band nearest 4.0 GHz at 0.55 V, so it depends on that band's slot.

## Open problems

Kvco is not flat. With the floating pair it deviates by 21 to 44 % from its value at VMID over 0.30 to 0.80 V, because VVAR at 0.87 V centres the pair's transition near VTUNE 0.45 V and the slope falls over 0.65 to 0.80 V. A flat Kvco wants a bias near 1.1 V, which the supply rejection does not allow with a pull-up from 1.14 V. The channel MIMs of the pair also couple VTUNE to the drains, so in the loop VTUNE carries part of the supply ripple, which the pushing benches do not see ("Varactor, third attempt").

The swing at ss_hot is 0.184 V a side against the 0.3 V required. With a fixed current the swing at ff_cold band 0 is nearly twice that at ss_hot band 15 (coil Q 12 against 10, the higher frequency and the bank switches' loss). The drain taps' resistors lower the drains' common mode, which allowed the tails to rise to 36 times the diode with the largest core voltage at 1.535 V at ff_cold ("Peak voltage, third attempt"). More current is held back by a component near the gate-side resonance at ss, -40 C band 15 and, next, by the gates' peak, so the rest of the swing needs amplitude control.

The 135-degree mode near 9.2 GHz started from rest at ff_cold band 0 with C2 at 60 fF, where the tank has its least capacitance and the pair its most gain. The C2 sweep below includes this start, and C2 is now 15 fF, at which the ring returns to the lower mode there.

## Failures met

| Symptom | Cause | Fix |
|---|---|---|
| Ring in the 135-degree mode at 8.7 GHz | Probably the 2 pF between the separate sources, which degenerates the pair more at 4 GHz than at 8.7 GHz | 6 pF, and finally the shared node |
| Ring started from rest in the 135-degree mode (tt band 15) | Separate sources with 6 pF between them | Shared source node |
| VVAR moved by 0.72 of the VDD ripple | Follower's pull-up in triode with 0.08 V across it | VVAR lowered to 0.87 V and the pull-ups moved to weak inversion |
| Drain amplitude at ss_hot band 15 fell to 0.06 V | VG2 follower at 0.80 V at ss_hot took the tails out of saturation | VG2 back on a PMOS diode (0.91 V at ss_hot) |
| Drains peaked at 1.76 V at ff_cold band 0 | 4.0 mA a core | Tails cut from 44 to 32 times the diode |
| Ring started from rest in the 135-degree mode at 9.16 GHz (ff_cold band 0) | C2 = 60 fF brought the gate-side resonance down to about 9.7 GHz, where the pair still has gain at the least tank capacitance | C2 = 15 fF (sweep below); the start from rest at 15 fF is for the phases bench's startup row |
| Frequency fell as VTUNE rose (varactor screen, all corners) | Sections turned round, with the gate on VTUNE and the channel on a low bias, so inversion grows with VTUNE | Not used. The floating pair keeps the rising slope |
| Bank off nodes reached 1.605 V at ff_cold band 0 (screening deck) | Nodes held at VDD swing with the drains, so a lower drain common mode does not help them | Off nodes at 0.55 of VDD on a divider of 50 and 60 kohm |
| Transient's operating point failed in bias_ref at ss, 1.14 V, -40 C (ring step, band 3, VTUNE 0.80 V) | The equal 50 kohm divider on the bank's off nodes. The plain .op of the same deck converged, so the cause is the solver's path rather than the circuit | 60 kohm to VSS, which converged at that point |
| Drain waveforms broke up at ff_cold band 11 and ss_hot band 15, with a kink at mid-swing | 3.75 pF on the drain tap resonated with the primary's common-mode inductance | 15 pF on each tap |
| VVAR moved by 30 % of the supply ripple with the pair | 32 gate feeds of 8.4 kohm tie VVAR to gate nodes coupled to the drains | Open. VVAR needs a few hundred pF, or the pushing stays near 40 to 50 MHz/V |

## Resonant coupling

C2 (Xc2p, Xc2n) joins each drain to the opposite gate and, with L2 and the gate's own capacitance, sets the gate-side resonance. A larger C2 pulls that resonance down toward the oscillation frequency and raises V2/V1, the gate swing that core j+1 takes from core j, as in the paper's Section II-B. V2/V1 must exceed k (L2/L1)^0.5 = 1.04. The same resonance carries the doubled mode (the 135-degree mode), in which the drains swing little and the gates fully. The paper raises C2 until that mode appears and stops short of it (Section III-A, Table II), and C2 is chosen here the same way.

The sweep is benches/c2_sweep.sp, run at one corner by the model-bench step c2 in elvox/c2_sweep.py. The script makes copies of vco_core and vco_ring whose C2 side is a parameter, and runs the ring with bias_ref and the eight phase buffers at band 0 and VTUNE 0.55 V. Band 0 is used because the doubled mode has its most gain where the tank capacitance is least. Each value gets the runs below. The transients last 15 ns, and their figures come from the last 3 ns.

| Run | Stimulus | Result |
|---|---|---|
| Tank | .ac with EN low, 1 A between D0P and D0N | Tank resonance, Q and resistance, and the gate-side resonance as the upper peak of the drain impedance |
| From rest | 20 fC in 20 ps into D0P, each sign | The mode that wins when both grow from one broadband kick |
| Burst | 3 mA at the gate-side resonance across core 0's drains, decaying in 3 ns | Whether a ring started in the doubled mode stays there |

The mode is the larger of the drain's spectral lines below and above 6 GHz. The frequency, V2/V1 (averaged over the four transformers), lag of core j+1 behind core j, differential drain amplitude and core current in the table come from the positive kick. The noise column is an estimate only. It is Leeson's formula at 1 MHz with the tank run's Q and resistance, the measured drain amplitude, a noise factor of 2 and 6 dB for four coupled cores. It follows Q and swing against C2 and is not a phase-noise figure. The second kick and the burst are skipped once a run has left the lower mode, and a corner stops at its first failing value.

| C2 (fF) | Corner | + kick | - kick | Burst | f (GHz) | V2/V1 | Lag (deg) | Amplitude (V) | Core current (mA) | Gate-side resonance (GHz) | Tank Q | Noise (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 15 | tt | lower | lower | lower | 4.301 | 1.28 | 45.0 | 0.52 | 2.48 | 11.05 | 6.64 | -118.1 |
| 15 | ss_hot | lower | lower | lower | 4.240 | 1.27 | 45.0 | 0.45 | 2.35 | 11.05 | 6.46 | -115.7 |
| 15 | ff_cold | lower | lower | lower | 4.380 | 1.30 | 45.0 | 0.59 | 2.64 | 11.07 | 6.81 | -120.2 |
| 30 | tt | lower | lower | lower | 4.287 | 1.31 | 45.0 | 0.50 | 2.48 | 10.35 | 6.50 | -117.8 |
| 30 | ss_hot | lower | lower | lower | 4.227 | 1.30 | 45.0 | 0.44 | 2.35 | 10.30 | 6.22 | -115.4 |
| 30 | ff_cold | lower | lower | doubled | 4.366 | 1.32 | 45.0 | 0.57 | 2.64 | 10.43 | 6.74 | -120.0 |
| 60 | ff_cold | doubled | | | 9.075 | 5.10 | 135.0 | 0.15 | 2.67 | 9.68 | 5.06 | |

All figures are from the schematic, c2_sweep deck, band 0, at the corner named in the row. The table is recorded in runs/c2_sweep.md and plotted in doc/c2_sweep.png. At tt and ss_hot the sweep was run at 15 and 30 fF only, because ff_cold already fails at 30 fF. At ff_cold, 60 fF was run alone to show the present value.

C2 is the largest swept value that stays in the lower mode from both kicks and after the burst at every corner, one sweep step below the least value that fails at any corner. ff_cold fails first. At 30 fF the ring starts there in the lower mode from either kick, but once started in the doubled mode it stays there at 9.6 GHz. At the present 60 fF the doubled mode starts there from rest (9.08 GHz, core j+1 lagging by 135 degrees). At 15 fF every corner returns to the lower mode from the burst. C2 is therefore 15 fF (Xc2p and Xc2n 3.1 um square), changed from 60 fF. The other figures in this note were taken with 60 fF, and the tuning curves move up by about 1 % with the change (the ring step's figures in the whole run are with 15 fF).

At 15 fF V2/V1 stays between 1.27 and 1.30 at band 0, and is 1.20 at band 15, ss_hot (3.596 GHz, 0.31 V amplitude, lag 45.0 degrees, c2_sweep deck, schematic), so the coupling keeps its margin over 1.04. V2/V1 falls only from 1.31 to 1.28 between 30 and 15 fF at tt, because the gate-side resonance at 10 to 11 GHz is well above the oscillation frequency either way. Band 0 rises by about 0.3 % from 30 to 15 fF. The move from 60 fF, which has not been run in the lower mode, should raise every tuning curve by about 1 % on the same slope, so the band search and the tuning runs must be repeated. The noise estimate changes by less than 0.5 dB over the clean values.

## Varactor, second attempt

A second attempt looked for a varactor arrangement whose Kvco stays within 15 % of its value at VMID over 0.30 to 0.80 V, and never falls below 125 MHz/V, with section biases that are referred to VSS and reject the supply. No arrangement reached that within the supply rejection that VVAR allows. The cell files are unchanged.

### Method

Each candidate was screened by its effective capacitance at 4 GHz. A section (varactor, coupling MIM and bias rppd) was driven on its tank terminal by a sine of the ring step's swing a side (0.23 V at tt, 0.15 V at ss_hot, 0.30 V at ff_cold) around VDD, VTUNE was stepped from 0.20 to 0.90 V in 0.05 V steps, and the fundamental of the drive current gave the capacitance a side. The present three sections give 122.6 fF a side at 0.30 V and 64.5 fF at 0.80 V. With 1.7 MHz of frequency for each fF a side this predicts segment slopes of 332, 301, 153 and 34 MHz/V at tt, against 309, 288, 158 and 35 MHz/V from the ring step (band 7), so the estimate was used to rank candidates at all three corners.

### PMOS in accumulation

In transient, sg13_lv_pmos with its channel and n-well on VTUNE and its gate on the tank does show an accumulation capacitance, but only with the gate 0.4 V or more above VTUNE, and it is still rising with the gate 1.2 V above. With gate biases of 0.3 to 0.8 V the window instead reaches the device's inversion (gate 0.15 V or more below VTUNE), where the capacitance rises with VTUNE and Kvco changes sign. With the gate at 1.1 V the slope between 0.60 and 0.80 V is 6 fF/V for an 11 um device, against about 60 fF/V for an NMOS section of the same size in its transition. A shorter NMOS (l = 0.13 um) does not move the transition up and changes by 5 fF instead of 21 fF at 11 um.

### More NMOS sections

An NMOS section with its channel on VTUNE changes its capacitance within about 0.2 V of its gate bias less 0.4 V. The best mix of 11 um sections on 175 fF, with biases in 0.05 V steps from 0.50 V up to a highest bias, was fitted to a constant slope at each corner separately. The table gives the largest deviation of a 0.05 V segment's slope from that constant. These are lower bounds, because one set of sizes must serve every corner.

| Highest gate bias | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.87 V | 95 % | 93 % | 92 % |
| 0.95 V | 77 % | 84 % | 52 % |
| 1.00 V | 57 % | 70 % | 32 % |
| 1.05 V | 35 % | 45 % | 18 % |
| 1.10 V | 18 % | 20 % | 9 % |

A flat Kvco therefore needs a top bias near 1.1 V. VVAR was raised in bias_ref by narrowing the follower's NMOS diode (XMvr2), and its rejection was measured by .ac from VDD with the four core strings as load. Each entry is the largest movement from 100 kHz to 50 MHz as a fraction of the VDD ripple. The slow corner at -40 C is ss_hot's crossing at 1.14 V, where VVAR is highest.

| XMvr2 width | VVAR at tt | tt | ss_hot | ss_hot at -40 C | ff_cold |
|---|---|---|---|---|---|
| 40 um (present) | 0.868 V | 5.5 % | 6.1 % | 11.1 % (VVAR 1.005 V) | 5.4 % |
| 20 um | 0.916 V | 5.8 % | 7.3 % | 26.7 % | 5.5 % |
| 10 um | 0.972 V | 6.5 % | 15.1 % | 49.5 % | 5.7 % |
| 6 um | 1.018 V | 8.4 % | 33.4 % | 62.3 % | 5.8 % |
| 4 um | 1.058 V | 15.0 % | 49.0 % | 71.9 % | 6.1 % |

The pull-up loses saturation at the slow corner as soon as VVAR passes about 0.92 V, so the bias that a flat Kvco needs cannot be made this way. Note that the present VVAR already moves by 11 % of the ripple at ss_hot at -40 C, which the rejection table above does not cover.

### Floating pair

The one arrangement that improved the estimate with the present VVAR places each varactor between the two tank nodes. One NMOS has its gate coupled to DP and its channel coupled to DN, the other the reverse, with the gates on VVAR and the channels on VTUNE through 50 kohm. The device then sees the differential swing, about twice the single-ended one, which spreads its transition over about 0.4 V either side. One pair of 11 um devices on 175 fF replaces the three sections with nearly the same capacitance at 0.55 V (79.9 fF a side against 76.5 fF).

| Corner, estimate at VVAR 0.87 V | Segment slopes (MHz/V) | Flatness | Least (MHz/V) |
|---|---|---|---|
| tt | 226, 227, 196, 137 | 34 % | 137 |
| ss_hot | 239, 299, 234, 105 | 55 % | 105 |
| ff_cold | 186, 186, 172, 144 | 21 % | 144 |

The pair was then run in the ring step at tt (benches/ring_tune.sp, schematic), on a copy of the cells and of the deck whose list of probed core nodes was changed for the new nodes. The ring oscillated near 4 GHz in every band. Both columns were taken with C2 at 60 fF.

| Ring step at tt | Present sections | Floating pair |
|---|---|---|
| Kvco at lock (MHz/V) | 315, 288 | 210, 211, 110 |
| Flatness | 81 %, 84 % | 30 %, 29 %, 50 % |
| Least Kvco (MHz/V) | 39, 35 | 142, 144, 110 |
| Coverage (GHz) | 3.651 to 4.387 | 3.658 to 4.397 |
| Adjacent overlap (step) | 0.71 to 2.16 | 0.76 to 1.70 |
| Core current (mA) | 2.49 | 2.49 |
| Least swing a side (V) | 0.21 | 0.216 |
| VTUNE load (pF) | 0.61 | 0.46 |

Three bands reach 4.0 GHz with the pair. The third (band 8) reaches only 4.004 GHz at 0.80 V, and its slope falls to 110 MHz/V over 0.65 to 0.80 V. The ring step measures the load within 3 ns of a 0.1 V step on VTUNE, which is shorter than the 11 ns that a channel node takes to charge through its 50 kohm, so the 0.46 pF misses most of the pair's load. By arithmetic the eight channel nodes of the ring add about 8 x 225 fF = 1.8 pF on VTUNE at the loop's frequencies, against about 1 pF allowed.

The pair meets the 15 % at no corner, and its flatness depends on the swing, so it is worst at ss_hot, where the swing is least. It also loads VTUNE with nearly twice the allowed capacitance, and because VTUNE no longer touches a core transistor, the ring step's list of probed core nodes would have to change with it. The pair was therefore not adopted. It was not run at ss_hot or ff_cold in the ring step, nor in the loop bench.

## Varactor, third attempt

The third attempt adopts the floating pair of the second attempt, resized so that its load on VTUNE stays near the filter's budget and with its two feeds matched for supply ripple. Kvco still misses 15 % at every corner, but its deviation falls from 76 to 127 % to 19 to 44 %, its least value meets 125 MHz/V at every corner, and coverage and overlap are kept. The supply ripple across the varactor falls by more than ten times, but VVAR now carries more of it, so the ring's pushing falls only to 36 to 51 MHz/V. The sections turned round, which were tried first, tune the wrong way.

### Sections turned round

Each section had its gate coupled to the tank through 175 fF and fed from VTUNE through 50 kohm, with its source and drain on a low bias of 0, 0.15, 0.30 or 0.45 V (11 um, l = 0.3 um). It was screened as in the second attempt, at the corner's swing a side. Inversion grows as the gate rises above the channel, and the gate now carries VTUNE, so the capacitance rises with VTUNE and the frequency falls.

| Four equal sections | C a side at 0.30, 0.55, 0.80 V (fF) | Estimated Kvco by segment (MHz/V) | Flatness of its magnitude |
|---|---|---|---|
| tt | 80.4, 106.4, 138.1 | -150, -195, -215, -216 | 28 % |
| ss_hot | 79.5, 105.0, 135.7 | -152, -187, -206, -212 | 23 % |
| ff_cold | 83.8, 110.9, 142.2 | -156, -203, -220, -207 | 27 % |

The segments are those of the ring step (0.30, 0.40, 0.55, 0.65 and 0.80 V). Weighting six biases from 0 to 0.5 V in 0.1 V steps (3, 0, 2, 0, 1.5 and 1.5 units) brings the magnitude within 4 to 5 % at all three corners by the same estimate. The arrangement was still not used. The pump, the logic's band search and calibration, the loop model and the ring step's curve checks all require the frequency to rise with VTUNE, and reversing the loop's sense touches every one of them. Each gate node also puts its coupling capacitor and its device on VTUNE, about 200 fF, and the ring has 32 of them, so the load would be about 6.4 pF against about 1 pF. Placing the gate directly on VTUNE and coupling the channel to the tank gives the same sign (86 to 153 fF a side over 0.30 to 0.80 V at tt).

The sign follows from the device. With NMOS or PMOS alike, a capacitance that falls as VTUNE rises needs the terminal away from VTUNE to sit about one threshold (0.4 V) above the transition, which is 0.7 to 1.2 V for this window. The floating pair eases this because the differential swing spreads each transition over about 0.4 V either side of its centre.

### Floating pair

Each core has one pair (XMvp and XMvn, 16 um, l = 0.3 um). Against the second attempt's pair, the device is wider and its gate MIM larger (280 fF) for more tuning range, and its channel MIM is smaller (120 fF) because that capacitor makes up most of the load on VTUNE. The gate feed is 8.4 kohm from VVAR and the channel feed 20 kohm from VTUNE. Both nodes then settle in about 3 ns, which keeps the pole that the channel feed adds to the tuning path near 55 MHz and gives both terminals the same share of the drains' ripple. The gate feed was trimmed by .ac to the value at which the ripple across the device is least (below). The fixed capacitor is 249 fF, because the pair has about 22 fF a side more than the sections at VMID. VVAR stays at 0.87 V, and the string is removed.

The feeds add little loss. The gate node follows its drain by about 0.87, so its 8.4 kohm appears as about 11 kohm a side, and the channel node's 20 kohm, followed by about 0.69, as about 42 kohm. Together they are about 9 kohm a side against the tank's 400 ohm a side at Q 11, which costs about 4 % of the swing.

The ring step (benches/ring_tune.sp, schematic, `make deck STEP=ring` at each corner) was run with the pair as it now stands in cells/vco_core.spice.

| Ring step, floating pair | tt | ss_hot | ff_cold |
|---|---|---|---|
| Bands reaching 4.0 GHz | 7, 8, 9 | 5, 6, 7 | 10, 11, 12 |
| Kvco at lock (MHz/V) | 243.3, 250.9, 239.1 | 264.3, 279.5, 181.9 | 226.3, 211.9, 147.5 |
| kvco_flat_pct | 26.1, 19.0, 44.4 | 34.9, 40.4, 39.1 | 24.5, 27.3, 37.9 |
| kvco_min_mhz_per_v | 187.0, 205.2, 151.9 | 164.8, 152.8, 147.9 | 184.0, 156.5, 147.5 |
| Coverage (GHz) | 3.682 to 4.476 | 3.594 to 4.382 | 3.796 to 4.586 |
| Adjacent overlap (step) | 1.11 to 1.98 | 1.09 to 2.37 | 1.09 to 2.02 |
| Core current (mA) | 2.470 | 2.333 | 2.655 |
| core_vmax_v | 1.510 | 1.401 | 1.621 |
| Least swing a side (V) | 0.222 | 0.153 | 0.276 |
| vtune_load_pf | 0.803 | 0.765 | 0.821 |

With the staggered sections the whole run gave a flatness of 76 to 127 % and a least Kvco of 31 to 56 MHz/V at the three corners, and 1.629 V at ff_cold band 0. Three bands reach 4.0 GHz at every corner with the pair (7 to 9 at tt, 5 to 7 at ss_hot, 10 to 12 at ff_cold). In every band the slope is 200 to 300 MHz/V up to 0.65 V and falls to 146 to 205 MHz/V over 0.65 to 0.80 V. VVAR at 0.87 V centres the pair's transition near VTUNE 0.45 V, and the spread that the swing gives does not reach the top of the window, so the 15 % is missed for the same reason as before, by less. The largest core voltage is the drain-bulk voltage of the cross-coupled pair and still misses 1.6 V at ff_cold by 21 mV, as the varactor barely changes the swing there.

The ring step reads the load on VTUNE within 3 ns of a 0.1 V step, which is about one time constant of the channel feed. By .ac, the four pairs at rest load VTUNE with the following.

| Four cores, by .ac at 1 MHz | VTUNE 0.30 V | 0.55 V | 0.80 V |
|---|---|---|---|
| tt | 1.57 pF | 1.22 pF | 1.17 pF |
| ss_hot | 1.64 pF | 1.34 pF | 1.27 pF |
| ff_cold | 1.51 pF | 1.13 pF | 1.08 pF |

C3 in cells/lpf.spice is therefore lowered from 0.5 to 0.1 pF, so that R3 with C3 and the cores' load stays at 2.4 to 3.5 ns, against 2.0 to 3.4 ns before. The pole of the channel feed (about 55 MHz) is not in the loop model and costs about 4 degrees of phase at 3.5 MHz.

### Supply pushing

.ac on one pair, with both drains carrying the supply ripple and VTUNE and VVAR held, gives the ripple across the device (gate less channel) as a share of the supply ripple. The top section of the staggered set (gate less VTUNE) is given for comparison.

| Ripple across the varactor | 5 MHz | 25 MHz | 50 MHz |
|---|---|---|---|
| Pair, tt | 0.1 % | 0.6 to 1.2 % | 1.5 to 2.8 % |
| Pair, ss_hot | 0.1 % | 0.9 to 1.6 % | 2.0 to 3.4 % |
| Pair, ff_cold | 0.1 % | 0.4 to 0.9 % | 1.1 to 2.3 % |
| Sections, tt | 37 to 38 % | 71 to 82 % | 75 to 87 % |
| Sections, ss_hot | 44 to 45 % | 75 to 85 % | 78 to 89 % |
| Sections, ff_cold | 31 to 32 % | 67 to 78 % | 71 to 85 % |

The ranges are over VTUNE 0.30, 0.55 and 0.80 V for the sections and 0.30 and 0.80 V for the pair. What is left of the pair's ripple comes from the two nodes' responses, which are not exactly alike.

The pushing step (decks push_bias and push_ring, schematic) was run with the pair at the three corners. The sections' figures are those of the pushing page (doc/pushing.md).

| Pushing step | tt | ss_hot | ff_cold |
|---|---|---|---|
| Band, VTUNE | 9, 0.550 V | 9, 0.602 V | 11, 0.511 V |
| push_osc_mhz_per_v at 25 and 50 MHz, pair | 41.3, 36.4 | 48.6, 43.2 | 50.8, 35.9 |
| push_osc_mhz_per_v at 25 and 50 MHz, sections | 111.8, 123.6 | 46.2, 58.1 | 143.6, 157.3 |
| sens_vdd_mhz_per_v, pair | 8.8 | -10.6 | 9.5 |
| transfer_vvar_pct, pair (sections) | 30.2 (17.6) | 30.7 (18.5) | 29.9 (17.1) |
| sens_vvar_mhz_per_v, pair (sections) | -227.6 (-149.3) | -215.9 (-94.4) | -205.2 (-155.2) |
| push_predict_mhz_per_v, pair | 91.6, 114.6 | 111.9, 137.1 | 72.7, 91.8 |
| push_agree_pct, pair | 225, 380 | 248, 383 | 145, 282 |

The ring pushes 36 to 51 MHz/V with the pair against 46 to 157 MHz/V with the sections. That is a third or less at tt and ff_cold and about the same at ss_hot, and still far from 8 MHz/V. What remains comes through VVAR. The 32 gate feeds tie VVAR to gate nodes that are coupled by 280 fF to drains on VDD, together about 9 pF behind 260 ohm, against VVAR's 4 pF and its follower, so VVAR moves by 30 % of the ripple (18 % with the sections' 50 kohm feeds). Below the gate feed's corner the gates follow VVAR while the channels stay on VTUNE. The product of 0.30 of the ripple, about 0.9 at 25 MHz and 0.7 at 50 MHz for the feed, and 215 MHz/V is about 60 and 45 MHz/V, the size measured. Removing this path needs a VVAR that is stiff against the gates' coupling, a few hundred pF at 5 to 25 MHz.

The step's prediction is 1.4 to 3.2 times the tones and fails its 20 % agreement, because it multiplies the gates' ripple by the gates' sensitivity and has no term for the channel nodes, which carry the same ripple from the drains. Its worst over the band (92 to 137 MHz/V) is the figure that goes to the loop model, so the model's supply jitter overstates the pair's pushing until the step counts the channel feed as a path.

The pushing benches hold VTUNE through 10 ohm, which hides one path. The channel MIMs couple VTUNE to the drains by about 1 pF in the ring, against C2 through R3 and C1 through R1 to VSS. With the filter, four pairs and the pump open, .ac at tt puts 4 % of the supply ripple on VTUNE at 1.1 MHz, 16 % at 4.6 MHz and 36 % at 31 MHz, and below the feed's corner the channel follows VTUNE, so the ripple across the device is about the same. In the same deck the staggered sections, with VVAR held and C3 at 0.5 pF, have 9 %, 34 % and 71 % across their top section. The pair therefore halves the varactor's share of the supply path in the loop, but the part that passes through VTUNE is in neither the pushing figures nor the loop model. A smaller channel MIM or a larger C3 would reduce it, at the cost of tuning range or of the filter's third pole.

## Peak voltage, third attempt

The largest voltage across a core device is reached at ff_cold band 0, where the drains swing most about their common mode. The first attempt cut the tails from 44 to 32 times the diode after the drains peaked at 1.76 V. The second, the floating-pair varactor, brought the peak from 1.629 to 1.614 V, with the swing at ss_hot still 0.150 V a side. The third attempt lowers the drains' common mode instead. Each primary's centre tap is fed from VDD through 58 ohm of rppd (20 by 4.2 um) and held by 15 pF to VSS, and the tails are raised to 36 times the diode. The bank's off nodes, which sat on VDD and swung with the drains, now rest at 0.55 of VDD on a divider of 50 kohm from the inverted bit and 60 kohm to VSS.

### Method

A drain peaks at VDD - I R + A, where A is its swing a side. The rppd moves against the core current across the corners (52 ohm at ff_cold, 58 at tt, 64 at ss_hot), so I R is nearly the same at every corner and the resistor does not follow the current as hoped. It is a fixed shift of the common mode, which is spent on tail current. The shift is bounded at ss_hot, where the pair leaves saturation once the drain falls below its gate less one threshold, and the gate swings about 1.3 times the drain around VG2.

Candidates were screened on copies of the ring step's deck holding one band for 4.5 ns (bias_ref, vco_ring, ph_tree and the divider load, schematic). The peak is the largest voltage between two terminals of any device of core 0 at ff_cold band 0 (VTUNE 0.30 and 0.80 V), and the swing is the least of the eight drains at ss_hot band 15 (VTUNE 0.30 and 0.80 V). Tap resistances are given at tt, and the bank divider was two 50 kohm.

| Tap resistor, tap capacitor, tails | Peak at ff_cold band 0 (V) | Swing at ss_hot band 15 (V) |
|---|---|---|
| None (VDD), 32 times | 1.635 to 1.645 (bank off nodes 1.605 to 1.614) | 0.150 |
| 49 ohm, 15 pF, 32 times | 1.515 | 0.151 |
| 58 ohm, 15 pF, 36 times | 1.542 to 1.546 | 0.184 |
| 79 ohm, 15 pF, 40 times | 1.514 to 1.520 | 0.215 |
| 79 ohm, 15 pF, 44 times | 1.534 to 1.536 | 0.244 |
| 93 ohm, 15 pF, 44 times | 1.497 to 1.517 | 0.243 |
| 109 ohm, 15 pF, 44 times | 1.483 to 1.504 | 0.239 |

The bank's off nodes follow the drains' swing on top of their own bias, so at VDD they reached 1.605 V at ff_cold band 0 with the old tails, whatever the drains' common mode. Two 100 kohm resistors for the divider, which keep the old loss, lowered band 0 by 2.0 % through their own capacitance, and two 50 kohm by 0.8 %, so short resistors are used. With two 50 kohm the transient's operating point failed at ss, 1.14 V, -40 C at one point of the ring step (band 3, VTUNE 0.80 V), although a plain .op of the same deck converged, so the lower resistor is 60 kohm. Each off bit draws about 22 uA from VDD through its two dividers, 88 uA a core at band 0. Every band at ff_cold (0, 4, 8, 11, 12 and 15 at 0.30 V) peaked below band 0 in the screen with 58 ohm and 36 times.

The tap capacitor must hold the tap at the harmonics. With 3.75 pF the drains carried strong harmonics and a kink at mid-swing at ff_cold band 11 and ss_hot band 15, which split cycles in the swing measurement. With 15 pF (or with no capacitor) the waveforms were clean there. With 15 pF the tap's second harmonic is 3.2 mV pk-pk at tt band 8, against 41 mV without a capacitor.

The tails stop at 36 times the diode. With 44 times and 93 ohm the ring step met every figure at the three corners (largest core voltage 1.473 V at ff_cold, swing 0.243 V at ss_hot, 3.57 mA at tt). At ss, 1.14 V, -40 C, however, the drains at band 15 carried a large component near 11 GHz, the gate-side resonance and three times the band's 3.6 GHz, and the ring step's swing fell to 0.015 V through split cycles. 40 times with 79 ohm did the same in the screen, and 36 times with 58 ohm was clean (0.226 V a side at band 15, VTUNE 0.30 V). With more current the gates also become the limit, because their peak is VG2 plus the gate swing, which the tap does not lower.

### Runs

The ring step (`make deck STEP=ring`, benches/ring_tune.sp, schematic) was run at each corner and at the two crossings with the design as it stands. The figures before are those of the whole run C (runs/values.csv and the pending list), and the Kvco at lock before is from the ring step with the floating pair (table under "Varactor, third attempt").

| Ring step | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| core_vmax_v | 1.510 | 1.404 | 1.402 | 1.301 | 1.614 | 1.535 |
| Where | | drain-bulk, XM2 | | gate-bulk, XM2 | drain-bulk, pair | drain-bulk, XM1 |
| core_ma | 2.48 | 2.884 | 2.35 | 2.658 | 2.75 | 3.217 |
| Against tt | | | -5.2 % | -7.8 % | +10.9 % | +11.5 % |
| ring_swing_min_v | 0.220 | 0.265 | 0.150 | 0.184 | 0.282 | 0.339 |
| cover_lo_ghz, cover_hi_ghz | 3.679, 4.485 | 3.704, 4.461 | 3.597, 4.381 | 3.613, 4.372 | 3.793, 4.585 | 3.824, 4.560 |
| Least overlap_frac | 1.124 | 0.742 | 0.996 | 0.768 | 0.990 | 0.638 |
| kvco_mhz_per_v | 243.3, 250.9, 239.1 | 265.1, 242.9 | 264.3, 279.5, 181.9 | 262.2, 208.2 | 226.3, 211.9, 147.5 | 205.4, 172.9 |
| kvco_flat_pct | 27 to 35 | 36.1, 30.1 | 37 to 40 | 28.5, 30.6 | 23 to 29 | 9.4, 18.3 |
| kvco_min_mhz_per_v | 144 to 188 at the three corners | 154.1, 169.5 | | 158.6, 153.0 | | 179.6, 164.9 |
| vtune_load_pf | 0.803 | 0.795 | 0.765 | 0.754 | 0.821 | 0.828 |

| Ring step at a crossing | Before | After |
|---|---|---|
| ss at 1.14 V and -40 C: core_ma, against tt | 2.371 | 2.740, -5.0 % |
| ring_swing_min_v | 0.188 | 0.226 |
| core_vmax_v | 1.421 | 1.308 |
| Bands reaching 4.0 GHz, least kvco_min_mhz_per_v | | 3, 195.9 |
| ff at 1.14 V and 125 C | 2.789, 0.257 V, 1.485 V | not run |

The crossing at ff, 1.14 V and 125 C was not run with 36 times the diode for lack of time. With 44 times and 93 ohm it gave 3.736 mA (+4.6 % against that design's tt), a swing of 0.383 V, 1.425 V and a least Kvco of 123.9 MHz/V. The divider step was not rerun, because its bench drives div2_cml from sources and holds none of these cells. With its last least dividing swing at ss_hot (82.4 mV at 3.4 GHz) the margin at ss_hot becomes 1.12, against 0.91 before.

### Met and missed

The largest core voltage is met at every corner, with 65 mV of margin at ff_cold band 0 (1.535 V, drain-bulk of the pair). The swing at ss_hot rises from 0.150 to 0.184 V a side but still misses 0.3 V, and the divider's margin there passes 1. The core current rises from 2.48 to 2.88 mA at tt, within -7.8 and +11.5 % at the corners and -5.0 % at ss, 1.14 V, -40 C. Two bands reach 4.0 GHz at tt, ss_hot and ff_cold instead of three, and the least overlap falls to 0.64 of a step against 0.2. Kvco flatness improves at ss_hot and ff_cold and stays at 30 to 36 % at tt. The C2 sweep, the pushing step, the loop bench and a start from rest have not been run with this design.
