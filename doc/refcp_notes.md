# Reference path, detector, pump, filter and bias

These five cells set the loop's input side. bias_ref makes every bias current and VSS-referred voltage, ref_buf and cml2cmos turn the 125 MHz reference sine into REF_CK, pfd compares REF_CK with FB_CK, cp turns the detector's pulses into charge on VCTRL, and lpf filters VCTRL into VTUNE. Every figure below is a schematic simulation in ngspice with the ihp-sg13g2 models and names its bench and corner. The notes benches are run with `make bench-notes CORNER=... JOB=...` (benches/notes.toml, elvox/notes.py), outside CI. Each table names the commit of its run, and `runs/notes_benches.md` lists the runs with their CPU time.

## bias_ref

The unit current is the sum of a PTAT and a CTAT current. The PTAT part comes from an 8:1 weak-inversion loop with r1 (13.2 kohm) in the source of the wide side. The CTAT part is the gate-source voltage of n3, biased by a PTAT copy, held across r2 (17.8 kohm) by the follower n4. Two PMOS copies sum them into the unit diode. The r1 to r2 ratio sets the temperature coefficient and their common scale sets the 20 uA. Both currents scale as 1/R, so a voltage made of the unit current and an rppd follows the unit current's process and temperature spread and moves little with the resistor corner alone.

The PMOS loop mirrors, the NMOS loop pair and every output sink are cascoded. The loop's own NMOS cascodes take their own gate (ncore), 0.08 to 0.17 V below the sinks' cascode gate (ncas), because ncas reaches 0.77 V at ss_hot and would put the loop's wide cascode in triode. A start-up device injects current from nb into na until na rises, then its gate is pulled down. A pull-up of under 1 uA holds ncore above zero while EN is high, because with EN rising on a steady supply at ss and -40 C na can charge while the loop's cascodes are still off and hold the kick low. EN low pulls the loop gates to their rails, parks the start-up and turns off every sink and voltage source.

| Port | Kind | bias, tt | ss_hot | ff_cold |
|---|---|---|---|---|
| IB_CP, IB_VCO0..3, IB_MON | sink, 1 unit | 19.87 uA | 19.04 uA | 20.78 uA |
| IB_BUF | sink, 16 units | 317.9 uA | 304.6 uA | 332.4 uA |
| IB_DIV | sink, 5 units | 99.3 uA | 95.2 uA | 103.9 uA |
| VMIDL | 4 units into rlo | 0.416 V | 0.449 V | 0.390 V |
| VMID | 4 units into rmid | 0.545 V | 0.588 V | 0.510 V |
| VMIDH | 4 units into rhi | 0.645 V | 0.695 V | 0.604 V |
| VVAR | PMOS follower on an NMOS diode of one unit, pull-ups on their own reference, 200 pF MOS capacitor | 0.888 V | 0.870 V | 0.858 V |
| VG2 | PMOS diode of two units, 50 pF MOS capacitor | 0.845 V | 0.906 V | 0.780 V |
| VREFR | Two substrate pnps in rppd ratios (Oscillator, "Regulated rail"), from the vreg step | 0.3505 V | 0.3513 V | 0.3500 V |
| EN | high enables | | | |

The notes bench bias (benches/bias_op.sp) holds bias_ref with every sink on its count of unit PMOS diodes (4/1 um), sweeps VDD from 1.14 to 1.26 V and the temperature from -40 to 125 C by .dc, and repeats the supply sweep with EN low. The table's values are at the corner's own supply, from the notes bench at commit e32f671.

| Result (bias bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias_ref's own supply current | 0.578 mA | 0.561 mA | 0.605 mA |
| Unit current change, VDD 1.14 to 1.26 V | 0.49 % | 1.47 % | 0.61 % |
| dV/dVDD of VMID, VMIDH, VG2, VVAR (static) | 0.031, 0.041, 0.019, 0.008 | 0.042, 0.060, 0.026, 0.008 | 0.034, 0.043, 0.019, 0.009 |
| Supply current with EN low | 50 nA | 772 nA | 16 nA |

At tt the unit current is 20.48, 19.87 and 19.83 uA at -40, 27 and 125 C, a spread of 3.2 %. With the resistor and capacitor sections moved alone at tt (corners tt_rc_wcs and tt_rc_bcs of the notes configuration) VMID is 0.534 V and 0.557 V, 2.0 % below and 2.3 % above its tt value, while the unit current moves by -11 % and +14 % (17.71 and 22.58 uA).

### Hold levels

VMIDL, VMID and VMIDH are the levels that HOLD ties VCTRL to, for the band search (VMID) and for the two ends of the loop-gain calibration's chord. Each must stay inside 0.35 to 0.75 V at every corner and crossing. A level made of the unit current and an rppd moves like VMID, so VMIDH is set to 0.65 V and VMIDL to 0.42 V, which leaves about 40 mV to the window's edges at the extremes. Each level carries 4 units, so that its source impedance moves the filter's 77 pF quickly when HOLD is asserted, and has 5 pF to VSS.

| Level | Resistor (w = 1 um) | Resistance at tt |
|---|---|---|
| VMIDL | rlo, 20.0 um | 5.21 kohm |
| VMID | rmid, 26.35 um | 6.84 kohm |
| VMIDH | rhi, 31.3 um | 8.11 kohm |

The model bench's pump step prints the three levels at each corner (`vmidl_v`, `vmid_v`, `vmidh_v`), and the crossings are recorded in `runs/crossings.md`.

### Start-up

The notes bench bias_start (benches/bias_start.sp) runs bias_ref with the same loads in two transients of 25 us. In the first, VDD and EN ramp together from 0 over 1 us. In the second, VDD is steady and EN rises at 1 us. Each figure is the time after the ramp's end or the EN edge until the node stays within 1 % of its final value (commit e32f671, the same to the printed digit as at commit ab66972).

| bias_start | VMID after the ramp | VVAR after the ramp | VMID after EN | VVAR after EN |
|---|---|---|---|---|
| tt | 0.39 us | 2.88 us | 0.60 us | 3.08 us |
| ss_hot | 0.58 us | 3.06 us | 1.05 us | 3.21 us |
| ff_cold | 0.07 us | 2.51 us | 0.85 us | 2.73 us |
| ss_hot at -40 C | 0.69 us | 3.03 us | 1.27 us | 3.22 us |

VVAR is the slowest node, because its 200 pF charges through the follower. bias_ref starts at every corner and at the slow, cold crossing, where a zero-current DC solution also exists, within 3.3 us of either event. The logic waits 2560 reference cycles (20.5 us) for the bias after power-up.

## ref_buf

The receiver has two resistively loaded NMOS pairs. Both inputs are AC-coupled through 1 pF cap_cmim and biased through 20 kohm rppd from vcm, which is 20 uA into 37.5 kohm (0.75 V) and a 2 pF cap. INN is the quiet side, and it is terminated exactly like INP off chip (50 ohm and 1 pF), so the two inputs see the same high-pass corner (8 MHz). The first stage runs at 200 uA with 2.2 kohm loads, the second at 240 uA with 1.8 kohm loads, and each gives a gain of about 3. The output swing is about 0.44 V a side with a common mode of about 0.98 V.

The notes bench ref_path (benches/ref_path.sp) drives INP with a 0.8 Vpp sine through 50 ohm and 1 pF, terminates INN alike, and loads REF_CK with a sg13g2_dfrbp_1 clock pin. ref_buf takes one 20 uA unit. Each figure is the mean over ten reference cycles from 120 ns, after the input coupling has settled. The run is at commit 4b6deb4, and ref_buf and cml2cmos have not changed since.

| Result (ref_path) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Sine zero crossing to ref_buf output crossing, rising and falling | 64.6, 67.0 ps | 84.8, 87.0 ps | 40.8, 43.7 ps |
| Sine zero crossing to REF_CK at VDD/2, rising and falling | 297.4, 306.6 ps | 374.9, 373.9 ps | 229.6, 252.7 ps |
| REF_CK 20-80 % edges, rising and falling | 51.2, 52.8 ps | 62.3, 63.9 ps | 43.9, 46.9 ps |
| Supply current of ref_buf, of cml2cmos | 0.482, 0.158 mA | 0.472, 0.126 mA | 0.494, 0.203 mA |

REF_CK has exactly one rising crossing a reference period at each of the 20 %, 50 % and 80 % levels, which the bench checks. The same deck drives a second cml2cmos alone from a 125 MHz sine of 0.2 V a side around 1.0 V through 1 kohm a side. It switches rail to rail with 318.9 and 338.4 ps of delay (rising, falling) and draws 0.167 mA at tt.

The delay pushing of the whole reference path is measured with a supply sine by the pushing step (`ref_ps_per_v`, Supply pushing).

## pfd

The detector is two flip-flops of kit transistors (pfd_ff) and a reset timer. Each flip-flop has D tied high: its master latch arms while CK is low, its slave sets Q on CK's rising edge, and RST clears both, Q through one 2 um NMOS in about 50 ps at tt. The master sees CK two inverters after the slave's set gate does, so the set gate is already off when the master re-arms on CK's falling edge. When both flip-flops are set, a NAND of inverters on their Q complements pulls the timer's node (ramp) down through an rppd of 5.73 kohm into a 2/1.5 um NMOS gate capacitor. The ramp falls with a time constant of about 270 ps at tt until an nmos-heavy inverter (0.4/2 um) trips near the NMOS threshold, and two inverters then drive RST. Each Q stays high for 630 to 1000 ps.

UP rises only 17 kit inverters after its flip-flop's Q and falls with Q, and so does DN, so the output pulse is the reset loop less this blanking delay. A pulse made of gate delays alone moves by 1.39 and 0.72 times at ss_hot and ff_cold, which no window of 200 to 250 ps can hold. In the difference the gate delays of the loop and of the blanking delay cancel to first order, and what is left is the ramp. Its rppd and its thin-oxide capacitor move in opposite directions with the process (RC +5.7 % at ss_hot, -5.4 % at ff_cold), and a trip near the NMOS threshold ends the ramp early where thresholds are high, which offsets the slow, cold, low-supply crossing. In lock both outputs carry the same pulse, and with a skew the earlier side's pulse is longer by the skew.

UP is an inv_4 of a NAND of Q and its delayed copy. UPB is an inv_4 of an inv_2 of a second NAND (nand2_2), which has a light load. UP's NAND (1.1 um series NMOS, 1.5 um PMOS) is sized so that both crossings of UP and UPB meet within 3 ps, and a cross-coupled pair of inv_1 cells holds them together. Every output node settles well inside the pulse: with a slower UP gate (0.74 um pull-downs) the earlier side's output fell later, and UP minus DN grew 1.235 times the skew at ss_hot. The timer's NAND is driven through inverters, because on Q it kicked the earlier flip-flop's output when the later one set and shortened the earlier side's blanking delay by 2 ps in 40.

Started from rest, with the supply ramped from 0 in 1 ns and no preset, both flip-flops come up cleared, and the first pulse is within 2.3 ps of the later ones at the three corners and the two crossings. Started with UP set, or with both set, the detector is back to the same pulses by the second reference cycle (hand runs of the pfd deck at commit 491b865). The benches still start it cleared, because the operating point of a deck that holds the detector can fail without that (Design failures, "Detector's shortest pulse").

An edge that arrives while RST is high is ignored, as in every tri-state detector. RST ends about 1.0 to 1.7 ns after the later clock edge (REF_CK to Q, the timer and RST's own width in the table below), so the detector compares edges up to about 6 ns apart in a period of 8 ns.

The notes bench pfd (benches/pfd.sp) drives REF_CK and FB_CK at 125 MHz through two kit inverters each, with the feedback edge in phase or 200 ps late, and loads each output with 8 fF. Its flip-flops start cleared. The figures are from the schematic at commit 491b865 (branch pfd), and the crossings are run with `--at temp=-40` on ss_hot and `--at temp=125 --at vdd=1.14` on ff_cold.

| Result (pfd) | tt | ss_hot | ff_cold | ss_hot at -40 C | ff_cold at 125 C, 1.14 V |
|---|---|---|---|---|---|
| Shortest UP and DN pulse, edges in phase (`pfd_pulse_up_ps`, `pfd_pulse_dn_ps`) | 234.1, 234.1 ps | 227.2, 227.2 ps | 230.1, 230.2 ps | 223.0, 223.1 ps | 218.7, 218.7 ps |
| UP and DN width, REF_CK 200 ps early | 432.5, 232.3 ps | 427.3, 224.5 ps | 428.7, 228.8 ps | 423.2, 221.6 ps | 416.6, 216.2 ps |
| Q high (the reset loop) | 787.3 ps | 1003.7 ps | 630.2 ps | 979.6 ps | 723.7 ps |
| Timer, DN's Q to RST | 733.4 ps | 929.6 ps | 590.6 ps | 907.7 ps | 673.5 ps |
| RST high | 422.9 ps | 583.3 ps | 303.9 ps | 585.1 ps | 374.4 ps |
| REF_CK to UP | 793.3 ps | 1110.7 ps | 574.9 ps | 1079.1 ps | 726.5 ps |
| Largest crossing skew, UP against UPB and DN against DNB | 0.6 ps | 1.8 ps | 0.6 ps | 2.3 ps | 1.0 ps |

The kit flip-flops with a sg13g2_dlygate4sd2_1 in the reset gave 551.0, 771.4 and 398.9 ps in the same bench (run J's cell). REF_CK to UP is now 0.58 to 1.11 ns. It delays UP and DN alike, so it moves no charge.

### Dead zone

The notes bench deadzone (benches/deadzone.sp) drives the pump's gating stage with the product's detector, as the loop bench's pump runs do: bias_ref, pfd and cp at ICP code 4, VCTRL held at the deck's own VMID by a follower source, and each clock a kit inverter driven through 200 ohm. One transient of 74 ns gives each reference cycle its own skew: two cycles in phase, so that the replica loop is periodic, then -40, -20, -10, 0, 10, 20 and 40 ps (FB_CK later for a positive skew). The job checks the skews on the clocks to 2 ps, takes each cycle's charge into VCTRL and fits a line over the seven skews (`measure.charge_linearity`). A dead zone would flatten the charge around zero, so the gain over the three skews within 15 ps is printed as a ratio to the whole. The pump's turn-on is the time from UP (DN) crossing VDD/2 to the VCTRL-side switch's channel current reaching 90 % of the current that its dump-side switch carries before the pulse (`measure.turn_on_times`), the larger over the cycles. The margin is the shortest UP or DN pulse of the run, which is the later side at 40 ps, less the larger turn-on. The figures are from the schematic at commit 491b865.

| Result (deadzone) | tt | ss_hot | ff_cold | ss_hot at -40 C | ff_cold at 125 C, 1.14 V |
|---|---|---|---|---|---|
| UP and DN at the pump's inputs, zero skew | 232.5 ps | 226.4 ps | 226.7 ps | 222.2 ps | 216.0 ps |
| Shortest pulse of the run | 224.9 ps | 215.2 ps | 221.2 ps | 212.5 ps | 208.3 ps |
| Pump gain over -40 to 40 ps (`deadzone_icp_ua`) | 470.1 uA | 507.5 uA | 481.6 uA | 487.7 uA | 510.1 uA |
| Gain within 15 ps over the whole (`deadzone_inner_ratio`) | 1.027 | 0.993 | 1.021 | 1.023 | 1.011 |
| Line's charge at zero skew | 2.42 fC | 9.98 fC | 0.68 fC | 6.79 fC | 1.88 fC |
| Largest distance from the line | 0.16 fC | 0.49 fC | 0.25 fC | 0.30 fC | 0.13 fC |
| Turn-on of the UP and DN currents to 90 % | 86.2, 96.9 ps | 116.9, 141.1 ps | 68.4, 68.2 ps | 107.3, 129.4 ps | 86.2, 87.3 ps |
| Margin, shortest pulse less turn-on | 128.0 ps | 74.1 ps | 152.8 ps | 83.0 ps | 121.0 ps |
| VCTRL (VMID) | 0.545 V | 0.588 V | 0.510 V | 0.602 V | 0.524 V |

The charge is linear through zero at every corner and crossing, within 0.5 fC of its line, and the gain near zero is within 3 % of the whole, so there is no dead zone. The turn-on is mostly the pump's own: its gating stage turns the dump switch off about 40 ps before the VCTRL switch comes on at tt, so the source's node rises and the switch current overshoots to 600 to 750 uA before it settles. At ss_hot it has not settled when a 226 ps pulse ends, so a longer pulse adds charge faster than Icp: the gain over 40 ps is 4.1, 16.0 and 1.3 % above the pump's DC current at code 4 (451.42, 437.55 and 475.22 uA in the model bench's pump step at tt, ss_hot and ff_cold). The line's charge at zero skew, from the pump's mismatch and charge injection, is a static phase error of 5, 20 and 1.4 ps at tt, ss_hot and ff_cold.

The loop bench's pump runs (benches/loop_pump.sp, skews of -150, -50, 50 and 150 ps, VCTRL at 0.55 V), run by the notes job pump_pulse at commit 491b865, give 454.18, 473.28 and 473.42 uA at code 4 at tt, ss_hot and ff_cold. The same deck by hand with the kit flip-flops gave 451.1, 435.5 and 470.0 uA, so the short pulse raises the pump's pulse-mode current by 0.7, 8.7 and 0.7 %, and the loop gain with it.

## cp

The UP source (72 fingers of 4/1 um PMOS) and the DN sink (54 fingers of 4/1 um NMOS with a 27-finger cascode) each steer through a pair of thin-oxide switches to VCTRL or to the dump node. The dump node is a unity-gain follower of VCTRL with a 160 uA tail and 2 pF. The sink reference is (6 + code) PMOS fingers of 5 uA, and the main sink is 9 times the reference. The code switches sit in the 5 uA branches, so the main sink is never switched. A replica branch (one ninth of the source, switches and sink, all on) is held at VCTRL by the matching amplifier, which drives the source gates, so the UP current equals the DN current at the actual VCTRL. The amplifier's output is folded through mirrors, because a plain pair can't pull the source gates below its own tail node when VCTRL sits at 0.80 V. Its PMOS loads are 8/0.5 um, so that a1 stays 0.2 V above the pair's tail at VCTRL 0.80 V even at ff, 1.14 V and 125 C.

Every 5 uA finger is the same 4/2 um device as the four fingers of the IB_CP diode, so Icp is 22.5 unit currents at code 4 at every corner (nominally 450 uA, 45 uA x (6 + code) from 270 to 585 uA). R1 is an rppd, so Icp R1 follows the unit current times an rppd, as the hold levels do, and the loop-gain calibration's chord scales with the loop gain itself.

Sink, cascode and switch need about 0.34 V at tt, so the cascode leaves saturation below VCTRL 0.40 V at tt and stays just short of saturation over the whole window at ss_hot. The replica has the same stack, so UP still follows DN there while Icp falls at the bottom of the window.

Each switch gate is driven by one gate stage from the detector's aligned pairs. NAND2 and NOR2 stages fold HOLD in, so HOLD parks both currents in the dump node whatever the detector does.

### Pump current and balance

The model bench's pump step (benches/pump.sp, `make deck STEP=pump`) forces VCTRL with a source and steps it through 0.30, 0.40, 0.50, 0.55, 0.60, 0.70 and 0.80 V, first with UP held on and DN off and then the reverse, for each code in turn. The deck is a transient staircase with 500 ns a level rather than a DC sweep, because at ss and -40 C bias_ref has a zero-current DC solution that a DC sweep can fall into. Each level is read as the mean from 380 to 495 ns into it. The transient's step is held to 10 ns, which moves the readings by at most 34 ppm against a 5 ns step at tt, about the 0.01 uA that `icp_ua` is printed to. Icp is the mean of the UP and DN currents at VMID (`icp_ua`, one a code). The mismatch is (Iup - Idn) over their mean, and `icp_mismatch_pct` gives its value of largest magnitude over 0.30 to 0.80 V for each code. The replica loop rings for about 100 ns after each step at ff_cold at the low codes (`pump_replica_ringing` in `signoff/pending`). Icp at code 4 times the filter's R1 (`r1_kohm`, loop model step) moves like VMID across the corners.

### Hold select

While HOLD is high, one transmission gate ties VCTRL to the level that HOLD_SEL selects.

| HOLD | HOLD_SEL1 | HOLD_SEL0 | VCTRL |
|---|---|---|---|
| 0 | x | x | driven by the pump |
| 1 | 0 | 0 | VMID |
| 1 | 0 | 1 | VMIDL |
| 1 | 1 | x | VMIDH |

Each gate's enable comes from a static NOR of HOLD's complement and the selects (NOR3 for VMID and VMIDL, NOR2 for VMIDH), with an inverter for the PMOS side. The gates are 8 um NMOS and 16 um PMOS at minimum length, so that the VMID gate keeps a few kohm at ss, 1.14 V and -40 C, where neither device has much gate drive.

The notes bench hold (benches/hold.sp and benches/hold_ron.sp) gives the gates' on-resistance from a current of up to 1 uA forced into VCTRL at each selection, and runs bias_ref, cp and lpf with 1.3 pF on VTUNE from VCTRL at 0.30 V with HOLD high and HOLD_SEL stepped through 00, 01, 10, 11 and 00 every 8 us, with UP held on throughout.

| Result (hold, commit e32f671) | tt | ss_hot | ff_cold | ss_hot at -40 C |
|---|---|---|---|---|
| Gate on-resistance at VMIDL, VMID, VMIDH | 0.21, 0.41, 0.54 kohm | 0.41, 0.81, 0.66 kohm | 0.13, 0.21, 0.28 kohm | 0.63, 3.97, 0.96 kohm |
| Settling to 1 mV, 0.30 V to VMID | 4.61 us | 5.82 us | 3.57 us | 6.66 us |
| VMID to VMIDL | 3.32 us | 4.22 us | 2.61 us | 4.25 us |
| VMIDL to VMIDH | 5.08 us | 6.07 us | 4.02 us | 6.26 us |
| VMIDH to VMID | 3.80 us | 4.80 us | 2.96 us | 5.67 us |
| Largest move when HOLD_SEL goes from 10 to 11 | 0.008 mV | 0.022 mV | 0.006 mV | 0.037 mV |

Every selection lands on its own level, and UP moves nothing while HOLD is high. VCTRL follows C1 through R1, the level's resistor and the gate with a time constant of about 1 us, and VTUNE follows VCTRL through R3 within a few ns. The calibration's count window must therefore start 6.5 us or more after a level change. A window that starts at once reads the chord short by about the time constant over the window (1.1 us over 65.5 us, 1.7 %).

## lpf

R1 (4.67 kohm) is in series with C1 (75 pF), C2 (1.75 pF) runs from VCTRL to VSS, R3 (2.0 kohm) from VCTRL to VTUNE and C3 (0.1 pF) from VTUNE to VSS. C1 is 80 equal cap_cmim squares, so the array can be placed as a regular grid. The oscillator's varactors put 1.1 to 1.6 pF on VTUNE (Oscillator, "Load on VTUNE"), so C3 is small and R3 with C3 and that load gives 2.4 to 3.5 ns. The filter's impedance is a third of the first plan's (Icp and C1 tripled, R1 divided by three), so that the varactors' load is absorbed in the third pole without moving the loop response.

The lpf deck (benches/lpf.sp) drives both ports alike and then with VTUNE held, by .ac from 100 kHz to 2 MHz at 0.55 V, and `measure.filter_values` takes the five values from the port currents. The model bench's loop model step runs it at VMID and prints R1 and C1 (`r1_kohm`, `c1_pf`), and the notes bench lpf prints all five.

| Result (notes bench lpf, commit 4b6deb4) | R1 (kohm) | C1 (pF) | C2 (pF) | R3 (kohm) | C3 (pF) |
|---|---|---|---|---|---|
| tt | 4.674 | 75.02 | 1.756 | 1.999 | 0.102 |
| ss_hot | 5.240 | 82.52 | 1.931 | 2.237 | 0.112 |
| ff_cold | 4.172 | 67.54 | 1.581 | 1.788 | 0.092 |

## Reference spur

The model bench's spur step (benches/spur.sp) runs the detector and the pump in lock with the filter and bias_ref, at code 4. Both clocks come from one 0.8 Vpp, 125 MHz sine through two copies of the reference path (50 ohm and 1 pF at each input, ref_buf, cml2cmos), so they reach the detector in phase. The filter starts charged to VMID through .ic and the detector's flip-flops start cleared, as in lock, so that no long settle is simulated. The cores' load on VTUNE is the ring step's measured value. From 8 ns on, the 125 MHz component of VTUNE is fitted over four whole cycles together with a straight line, because the open loop drifts slowly. The reading moves by up to 0.6 dB when the window starts anywhere from 8 to 32 ns, which is the figure's resolution. The spur is the sideband of a sinusoidal FM,

spur = 20 log10(Kvco A / (2 f_ref))

with A the amplitude of that component (`vtune_ripple_mv`) and Kvco the largest of the ring's Kvco values at lock. The step prints `spur_dbc`, judged by the row ref_spur (`runs/table.md`).

With the detector of commit 491b865 the spur step gives -79.31, -67.28 and -92.93 dBc at tt, ss_hot and ff_cold (VTUNE ripple 0.138, 0.487 and 0.033 mV, overlap pulse `pfd_reset_ps` 232.3, 226.3 and 227.0 ps), from `make model CORNER=tt` and `make deck STEP=ring,pump,spur` at the other two corners. Run J, with the kit flip-flops, gave -80.6, -77.7 and -82.9 dBc.

## Testbenches

Each bench drives the cell from sources with real edges and a source impedance and loads it with its next stage. Bias currents of single blocks come from one 20 uA unit into the block's own diode.

| Deck | Run by | Contents |
|---|---|---|
| pump | model bench | bias_ref and cp, VCTRL forced through a staircase of 0.30 to 0.80 V, UP or DN held on, every code |
| spur | model bench | two reference paths from one sine, pfd, cp at code 4, lpf with the cores' load on VTUNE, bias_ref, filter preset to VMID |
| lpf | model bench, notes bench | two lpf cells at 0.55 V, .ac, both ports alike and VTUNE held |
| bias_op | notes bench | bias_ref with every sink on its unit diodes, .dc over VDD and temperature, EN low |
| bias_start | notes bench | the same, VDD and EN ramped from 0 in 1 us, or EN stepped on a steady supply |
| ref_path | notes bench | sine with 50 ohm and 1 pF on each input, ref_buf, cml2cmos, a dfrbp clock pin, and a second cml2cmos alone |
| pfd | notes bench | pfd with REF_CK and FB_CK through kit inverters, skews of 0 and 200 ps, 8 fF on each output, flip-flops started cleared |
| deadzone | notes bench | bias_ref, pfd and cp at code 4 with VCTRL held at VMID, clocks through 200 ohm and kit inverters, one skew a cycle from -40 to 40 ps |
| hold, hold_ron | notes bench | bias_ref, cp and lpf with 1.3 pF on VTUNE, HOLD high and HOLD_SEL stepped every 8 us, UP held on; three pumps with 1 uA forced into VCTRL |
