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

Two sg13g2_dfrbp_1 flip-flops with D tied high by a tie cell are clocked by REF_CK and FB_CK. A NAND2 of the two Q outputs resets both through sg13g2_dlygate4sd2_1. Q_N switches one inverter ahead of Q, so each output pair is built as follows. UP is an inv_4 of Q_N and UPB is an inv_4 of Q. Q_N carries a dummy inv_1 load, and a pair of cross-coupled inv_1 cells ties UP to UPB. The same is done on the DN side.

The notes bench pfd (benches/pfd.sp) drives REF_CK and FB_CK at 125 MHz through two kit inverters each, with the feedback edge in phase or 200 ps late, and loads each output with 8 fF. The run is at commit 4b6deb4.

| Result (pfd) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reset delay, NAND output to RESET_B | 213.2 ps | 298.8 ps | 154.8 ps |
| RESET_B low pulse | 473.5 ps | 667.8 ps | 343.6 ps |
| UP and DN width, edges in phase | 551.0, 550.9 ps | 771.4, 771.2 ps | 398.9, 398.8 ps |
| UP and DN width, REF_CK 200 ps early | 736.3, 535.7 ps | 951.2, 750.6 ps | 588.2, 387.7 ps |
| Largest crossing skew, UP against UPB and DN against DNB | 4.1 ps | 7.5 ps | 2.4 ps |
| REF_CK to UP | 255.6 ps | 354.7 ps | 183.6 ps |

The reset delay must stay above 150 ps, and it is least at ff_cold. A longer delay gate would add margin there, at the cost of a longer overlap pulse at every corner.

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
| pfd | notes bench | pfd with REF_CK and FB_CK through kit inverters, skews of 0 and 200 ps, 8 fF on each output |
| hold, hold_ron | notes bench | bias_ref, cp and lpf with 1.3 pF on VTUNE, HOLD high and HOLD_SEL stepped every 8 us, UP held on; three pumps with 1 uA forced into VCTRL |
