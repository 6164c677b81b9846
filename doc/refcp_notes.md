# Reference path, detector, pump, filter and bias

These five cells set the loop's input side: bias_ref makes every bias current and VSS-referred voltage, ref_buf and cml2cmos turn the 125 MHz reference sine into REF_CK, pfd compares REF_CK with FB_CK, cp turns the detector pulses into charge on VCTRL, and lpf filters VCTRL into VTUNE. All figures below are schematic simulations in ngspice with the ihp-sg13g2 models. Each names its testbench and corner.

## bias_ref

The unit current is the sum of a PTAT and a CTAT current. The PTAT part comes from an 8:1 weak-inversion loop with r1 in the source of the wide side (about 5.9 uA at tt). The CTAT part is the gate-source voltage of n3, biased by a PTAT copy, held across r2 by the follower n4 (about 14.1 uA). Two PMOS copies sum them into the unit diode. The r1 to r2 ratio sets the temperature coefficient and their common scale sets the 20 uA. Both currents scale as 1/R, so a voltage made of the unit current and an rppd moves little with the resistor corner alone (VMID -2.1 % and +2.5 % at tt with R and C at wcs and bcs). Process and temperature still move it, by +9.4 % at ss_hot and -7.1 % at ff_cold for VMID. The PMOS loop mirrors, the NMOS loop pair and every output sink are cascoded, because the uncascoded loop moved 41 %/V with the supply.

A start-up device (st) injects current from nb into na until na rises, then its gate is pulled down by sd. EN low pulls the loop gates to their rails, parks the start-up and turns off every sink and voltage source.

| Port | Kind | Value at tt |
|---|---|---|
| IB_CP, IB_VCO0..3, IB_MON | sink, 1 unit | 20.07 uA |
| IB_BUF | sink, 16 units | 321 uA |
| IB_DIV | sink, 5 units | 100 uA |
| VMIDL | 4 units into rlo | 0.420 V |
| VMID | 4 units into rmid | 0.550 V |
| VMIDH | 4 units into rhi | 0.651 V |
| VVAR | 2 units into rvar, no cascode | 1.02 V |
| VG2 | 2 units into rg2 | 0.797 V |
| EN | high enables | |

Each voltage is a cascoded PMOS copy of the unit current into one rppd of width 1 um, with a cap_cmim to VSS as filter (5 pF on the three hold levels, 4 pF on VVAR and VG2). The hold levels carry 4 units each, so that their source impedances (5.2, 6.8 and 8.1 kohm) move the filter's 77 pF quickly when HOLD is asserted. The voltage is

V = n x 20 uA x (257 ohm/um x l + 70 ohm)

with n units (2 for VVAR and VG2) and l the resistor length in um. VVAR and VG2 are retuned by changing only the lengths of rvar and rg2. The oscillator needs VVAR at 1.0 V and VG2 at 0.80 V. VVAR's source has no cascode, because 1.0 V leaves only 0.2 V across it at tt (0.14 V at ss_hot). Its source sits near the edge of saturation, and it follows the supply more than the cascoded sources. With the oscillator's values (bias op, no load) VVAR is 1.02, 0.98 and 1.03 V and VG2 0.80, 0.84 and 0.74 V at tt, ss_hot and ff_cold.

| Result (testbench, corner) | Value |
|---|---|
| Unit current at -40, 27, 125 C (bias_tb, tt) | 20.46, 20.07, 20.42 uA (spread 2.0 %) |
| IB_CP at ss_hot, ff_cold (bias_tb) | 19.46, 20.79 uA |
| VMID at ss_hot, ff_cold (bias_tb) | 0.602, 0.511 V, following rppd |
| Own supply current (bias_tb, tt) | 0.35 mA |
| IB_CP change, VDD 1.14 to 1.26 V (bias_vdd, tt) | 0.5 % |
| dV/dVDD of VMID, VMIDH, VG2, VVAR, static (bias_vdd, tt) | 0.03, 0.06, 0.05, 0.13 |
| VMID at 95 % after a 1 us VDD and EN ramp from 0 (startup_tb) | 1.08 us at tt, 0.92 us at ss_hot, 1.13 us at ff_cold, 19.9 us at ss, 1.14 V, -40 C |
| Supply current with EN low (bias_tb, tt) | 38 nA |

The static supply sensitivity of VG2 and VVAR is above 3 % of the supply change. Their 4 pF filters roll it off above about 2 MHz, but between 100 kHz and 2 MHz the oscillator sees it in full.

The start-up is slow at ss, 1.14 V and -40 C, where a DC solution with no unit current also exists. Anything that waits for the bias after power-up must allow 20 us there.

### Hold levels

VMIDL, VMID and VMIDH are the levels that HOLD ties VCTRL to, for the band search (VMID) and for the two ends of the loop-gain calibration's chord. Each must stay inside 0.35 to 0.75 V at every corner and crossing. A level made of the unit current and an rppd moves like VMID, so VMIDH is set to 0.65 V and VMIDL to 0.42 V, which leaves about 40 mV to the window's edges at the extremes. The first loop's VMIDH of 0.75 V reached 0.806 V at ss_hot.

| Level | Resistor (w = 1 um) | Resistance | tt |
|---|---|---|---|
| VMIDL | rlo, 20.0 um | 5.21 kohm | 0.420 V |
| VMID | rmid, 26.35 um | 6.84 kohm | 0.550 V |
| VMIDH | rhi, 31.3 um | 8.11 kohm | 0.651 V |

| Deck, corner | VMIDL | VMID | VMIDH |
|---|---|---|---|
| pump, tt | 0.420 V | 0.550 V | 0.651 V |
| pump, ss_hot | 0.459 V | 0.602 V | 0.710 V |
| pump, ff_cold | 0.390 V | 0.511 V | 0.604 V |
| pump, ss_hot at -40 C | 0.459 V | 0.601 V | 0.710 V |
| pump, ff_cold at 1.14 V and 125 C | 0.412 V | 0.539 V | 0.638 V |
| levels_tb, tt with R and C at wcs | 0.411 V | 0.539 V | 0.637 V |
| levels_tb, tt with R and C at bcs | 0.430 V | 0.564 V | 0.667 V |
| levels_tb, ff_cold at 1.14 V | 0.387 V | 0.507 V | 0.599 V |

The lowest level is VMIDL at ff and 1.14 V (0.387 V) and the highest is VMIDH at ss_hot (0.710 V).

## ref_buf

The receiver has two resistively loaded NMOS pairs. Both inputs are AC-coupled through 1 pF cap_cmim and biased through 20 kohm rppd from vcm, which is 20 uA into 37.5 kohm (0.75 V) and a 2 pF cap. INN is the quiet side, and it is terminated exactly like INP off chip (50 ohm and 1 pF), so the two inputs see the same high-pass corner (8 MHz). The first stage runs at 200 uA with 2.2 kohm loads, the second at 240 uA with 1.8 kohm loads, and each gives a gain of about 3. The output swing is 0.44 V a side (0.92 V differential peak-to-peak) with a common mode of about 0.98 V.

| Result (ref_tb, tt, 0.8 Vpp sine through 50 ohm and 1 pF) | Value |
|---|---|
| Sine zero crossing to ref_buf output crossing | 68 ps rising, 64 ps falling |
| Sine zero crossing to REF_CK (through cml2cmos, flip-flop clock load) | 301 ps rising, 303 ps falling |
| REF_CK 20-80 % edges | 51 ps rising, 53 ps falling |
| Static delay change, VDD 1.19 to 1.21 V, ref_buf alone | +3.5 ps/V |
| Same, whole path to REF_CK | -270 ps/V, almost all in cml2cmos, which the feedback path also has |
| Supply current of ref_buf | 0.48 mA |

REF_CK showed exactly one rising edge per reference period at each of the 20 %, 50 % and 80 % levels. The supply figures come from DC steps, not a supply sine.

## pfd

Two sg13g2_dfrbp_1 flip-flops with D tied high by a tie cell are clocked by REF_CK and FB_CK. A NAND2 of the two Q outputs resets both through sg13g2_dlygate4sd2_1. Q_N switches one inverter ahead of Q, so each output pair is built as follows. UP is an inv_4 of Q_N and UPB is an inv_4 of Q. Q_N carries a dummy inv_1 load, and a pair of cross-coupled inv_1 cells ties UP to UPB. The same is done on the DN side.

| Result (pfd_tb, 8 fF on each output) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reset delay, NAND output to RESET_B | 212 ps | 297 ps | 154 ps |
| RESET_B low pulse | 474 ps | 673 ps | 341 ps |
| UP and DN width, edges in phase | 551 ps | 767 ps | 401 ps |
| UP width with REF_CK 200 ps early (DN width) | 736 ps (536 ps) | 947 ps (747 ps) | 590 ps (390 ps) |
| UP against UPB crossing skew, rising and falling | 3 ps | 0.3 to 11 ps | 3 ps |
| Clock to UP | 250 ps | 348 ps | 179 ps |

The reset delay is only 4 ps above the 150 ps limit at ff_cold. A longer delay gate would add margin, at the cost of a longer overlap pulse at every corner.

## cp

The UP source (72 fingers of 4/1 um PMOS) and the DN sink (54 fingers of 4/1 um NMOS with a 27-finger cascode) each steer through a pair of thin-oxide switches to VCTRL or to the dump node. The dump node is a unity-gain follower of VCTRL with a 160 uA tail and 2 pF. The sink reference is (6 + code) PMOS fingers of 5 uA, and the main sink is 9 times the reference. The code switches sit in the 5 uA branches, so the main sink is never switched. A replica branch (one ninth of the source, switches and sink, all on) is held at VCTRL by the matching amplifier, which drives the source gates, so the UP current equals the DN current at the actual VCTRL.

Every 5 uA finger is the same 4/2 um device as the four fingers of the IB_CP diode, so Icp is 22.5 unit currents at code 4 at every corner. R1 is an rppd, so Icp R1 follows the unit current times an rppd, as the hold levels do, and the loop-gain calibration's chord scales with the loop gain itself. The first loop's 1/1.12 um fingers, trimmed for the narrow-width effect, made Icp R1 move by only +6.4 % and -4.4 % against VMID's +9.4 % and -7.1 %.

| Corner | Icp, code 4 | R1 | Icp R1 | Icp R1 against tt | VMID against tt |
|---|---|---|---|---|---|
| tt | 455.9 uA | 4.674 kohm | 2.131 V | +0.0 % | +0.0 % |
| ss_hot | 447.9 uA | 5.239 kohm | 2.347 V | +10.1 % | +9.4 % |
| ff_cold | 475.5 uA | 4.172 kohm | 1.984 V | -6.9 % | -7.1 % |

R1 is the rppd of lpf (2/35.9 um) at each corner's resistance and temperature, from an operating point (r1_tb).

Sink, cascode and switch need about 0.34 V at tt (0.15, 0.16 and 0.03 V), so the cascode leaves saturation below VCTRL 0.40 V at tt. At ss_hot it stays just short of saturation over the whole window (0.19 V across it against 0.20 V). Icp then falls by up to 4.6 % at 0.30 V (code 7), while the replica keeps UP and DN together.

The matching amplifier's PMOS loads are 8/0.5 um, so that a1 stays 0.2 V above the pair's tail at VCTRL 0.80 V even at ff, 1.14 V and 125 C. With the first loop's 2/1 um loads the input pair went into triode there, the replica node stood 85 mV above VCTRL and UP ran 6.3 % above DN.

Each switch gate is driven by one gate stage from the detector's aligned pairs. NAND2 and NOR2 stages fold HOLD in, so HOLD parks both currents in the dump node whatever the detector does.

### Hold select

While HOLD is high, one transmission gate ties VCTRL to the level that HOLD_SEL selects.

| HOLD | HOLD_SEL1 | HOLD_SEL0 | VCTRL |
|---|---|---|---|
| 0 | x | x | driven by the pump |
| 1 | 0 | 0 | VMID |
| 1 | 0 | 1 | VMIDL |
| 1 | 1 | x | VMIDH |

Each gate's enable comes from a static NOR of HOLD's complement and the selects (NOR3 for VMID and VMIDL, NOR2 for VMIDH), with an inverter for the PMOS side. The gates are 8 um NMOS and 16 um PMOS at minimum length. With the first loop's 2 and 4 um devices the on-resistance reached 2.2 kohm at tt and 13 kohm at VMID at ss, 1.14 V and -40 C, where neither device has much gate drive.

| Gate on-resistance (ron_tb) | VMIDL | VMID | VMIDH |
|---|---|---|---|
| tt | 0.22 kohm | 0.43 kohm | 0.53 kohm |
| ss_hot | 0.45 kohm | 0.83 kohm | 0.58 kohm |
| ff_cold | 0.14 kohm | 0.21 kohm | 0.29 kohm |
| ss, 1.14 V, -40 C | 0.66 kohm | 3.85 kohm | 0.88 kohm |

The hold_tb run starts VCTRL at 0.30 V with HOLD high and steps HOLD_SEL through 00, 01, 10, 11 and 00 every 8 us, with UP held high throughout. Every selection lands on its own level, UP moves nothing while HOLD is high, and 11 holds VMIDH like 10. VCTRL then follows C1 through R1, the level's resistor and the gate, with a time constant of about 1 us.

| Settling to 1 mV of the new level (hold_tb) | tt | ss_hot | ff_cold | ss, 1.14 V, -40 C |
|---|---|---|---|---|
| VMID to VMIDL | 3.33 us | 4.26 us | 2.61 us | 4.26 us |
| VMIDL to VMIDH | 5.11 us | 6.11 us | 4.03 us | 6.33 us |
| VMIDH to VMID | 3.82 us | 4.84 us | 2.97 us | 5.72 us |

VTUNE follows within 0.1 us. The calibration's count window must therefore start 6.5 us or more after a level change. A window that starts at once reads the chord short by about the time constant over the window (1.1 us over 65.5 us, 1.7 %).

### Pump current and balance

The pump deck forces VCTRL with a source and steps it through 0.30, 0.40, 0.50, 0.55, 0.60, 0.70 and 0.80 V, first with UP held on and DN off and then the reverse, for each code in turn. Icp is the mean of the UP and DN currents at VMID. The mismatch is (Iup - Idn) over their mean, and the table gives its value of largest magnitude over 0.30 to 0.80 V. The deck is a transient staircase with 500 ns a level rather than a DC sweep, because at ss and -40 C bias_ref has a zero-current DC solution that a DC sweep fell into at its first point. The replica loop rings for about 100 ns after each step at ff_cold at the low codes.

| Code | Nominal | Icp at VMID (largest mismatch), tt | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 | 270 uA | 276.9 uA (+0.129 %) | 277.1 uA (+0.204 %) | 287.8 uA (+0.074 %) |
| 1 | 315 uA | 321.8 uA (+0.116 %) | 320.1 uA (+0.181 %) | 335.0 uA (+0.068 %) |
| 2 | 360 uA | 366.6 uA (+0.107 %) | 362.9 uA (+0.165 %) | 382.0 uA (+0.064 %) |
| 3 | 405 uA | 411.7 uA (+0.100 %) | 406.0 uA (+0.156 %) | 429.1 uA (+0.062 %) |
| 4 | 450 uA | 455.9 uA (+0.096 %) | 447.9 uA (+0.152 %) | 475.5 uA (+0.060 %) |
| 5 | 495 uA | 500.9 uA (+0.094 %) | 491.1 uA (+0.152 %) | 522.7 uA (+0.058 %) |
| 6 | 540 uA | 545.8 uA (+0.094 %) | 534.1 uA (+0.156 %) | 569.7 uA (+0.057 %) |
| 7 | 585 uA | 590.9 uA (+0.098 %) | 577.3 uA (+0.161 %) | 616.9 uA (+0.056 %) |

| Code | Icp at 0.30, 0.55 and 0.80 V, tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 272.9 / 276.9 / 277.5 uA | 265.3 / 276.9 / 277.5 uA | 285.6 / 288.2 / 289.1 uA |
| 4 | 450.0 / 455.9 / 456.7 uA | 430.4 / 447.5 / 448.7 uA | 472.1 / 476.0 / 477.2 uA |
| 7 | 582.4 / 590.8 / 591.9 uA | 550.0 / 576.6 / 578.3 uA | 612.0 / 617.4 / 619.0 uA |

| Crossing | Icp at code 4 | Largest mismatch over the codes |
|---|---|---|
| pump, ss_hot at -40 C | 452.6 uA | +0.039 % |
| pump, ff_cold at 1.14 V and 125 C | 506.4 uA | +0.333 % |

The largest mismatch at the crossing of ff_cold with 1.14 V and 125 C is at 0.30 V. A step takes about one CPU-minute a corner.

## lpf

R1 (4.67 kohm) in series with C1 (75 pF), C2 (1.75 pF) from VCTRL to VSS, R3 (2.0 kohm) from VCTRL to VTUNE and C3 (0.5 pF) from VTUNE to VSS. C1 is 80 equal cap_cmim squares, so the array can be placed as a regular grid. The oscillator's varactors put about 1.5 pF on VTUNE, so the third-pole capacitance is about 2 pF and C2 plus C3 is 3.75 pF. R3 times the whole VTUNE load is about 4 ns.

The varactors load VTUNE with far more than the 0.35 pF first planned for C3. The filter's impedance was therefore cut by three against the first plan. Icp and C1 were tripled, R1 was divided by three, and C2 plus C3 became 3.75 pF with R3 C3 near 4 ns. The loop response stays the same and the varactor load is absorbed into C3.

| Result (lpf_tb, tt, 1.5 pF on VTUNE) | Cell | Ideal R and C |
|---|---|---|
| abs(Z) at VCTRL, 10 kHz | 202.1 kohm | 202.2 kohm |
| abs(Z) at VCTRL, 1 MHz | 4.855 kohm | 4.852 kohm |
| abs(Z) at VCTRL, 10 MHz | 2.937 kohm | 2.938 kohm |
| Phase of Z at 1 MHz | -0.530 rad | -0.530 rad |

## Reference spur

The spur deck runs the detector and the pump in lock with the filter and bias_ref, at code 4. Both clocks come from one 0.8 Vpp, 125 MHz sine through two copies of the reference path (50 ohm and 1 pF at each input, ref_buf, cml2cmos), so they reach the detector in phase. The filter starts charged to VMID through .ic and the detector's flip-flops start cleared, as in lock, so that no long settle is simulated. The cores' load on VTUNE is the ring step's measured value. From 32 ns on, the 125 MHz component of VTUNE is fitted over five whole cycles together with a straight line, because the open loop drifts slowly. The spur is the sideband of a sinusoidal FM,

spur = 20 log10(Kvco A / (2 f_ref))

with A the amplitude of that component and Kvco the largest of the ring's Kvco values at lock.

| Spur deck, code 4 | tt | ss_hot | ff_cold |
|---|---|---|---|
| VTUNE ripple at 125 MHz, amplitude | 0.117 mV | 0.144 mV | 0.101 mV |
| VTUNE ripple, peak to peak | 0.33 mV | 0.51 mV | 0.32 mV |
| VCTRL ripple, peak to peak | 5.6 mV | 9.7 mV | 3.1 mV |
| Spur with Kvco 250 MHz/V | -78.7 dBc | -76.9 dBc | -79.9 dBc |
| Net current out of VCTRL with the clocks in phase | 0.29 uA | 0.40 uA | 0.22 uA |

These runs were made outside the model bench with Kvco set to 250 MHz/V and 0.9 pF on VTUNE, because the ring step's figures were not yet available. The spur moves by 20 log10 of the ratio to the real Kvco, so it stays below -40 dBc for any Kvco under 17 GHz/V. The net current is the residue that the loop cancels with a static phase offset, about 5 ps at tt. At the 10 ps time step of the deck the ripple reads 8 % above a 5 ps run (0.7 dB). A step takes about 110 to 150 CPU-seconds a corner.

## Testbenches

The pump and spur decks are in benches/ and run as steps of the model bench. The others are scratch decks and are not in the repository. Each drives the cell from ideal sources with real edges and a source impedance, and loads it with its next stage.

| Testbench | Contents |
|---|---|
| pump | bias_ref and cp, VCTRL forced through a staircase of 0.30 to 0.80 V, UP or DN held on, every code |
| spur | two reference paths from one sine, pfd, cp at code 4, lpf with the cores' load on VTUNE, bias_ref, filter preset to VMID |
| bias_tb | bias_ref with every IB port on its count of unit PMOS diodes, operating point and temperature sweep |
| bias_vdd | the same, with VDD at 1.14, 1.20 and 1.26 V |
| startup_tb | bias_ref loaded by cp, VDD and EN ramped from 0 in 1 us |
| levels_tb | bias_ref operating point at the corners that a model-bench run can't set (R and C corners at tt, ff at 1.14 V and -40 C) |
| ref_tb | sine source with 50 ohm and 1 pF on INP, 50 ohm and 1 pF on INN, ref_buf, cml2cmos, a dfrbp clock pin |
| pfd_tb | pfd with REF_CK and FB_CK through kit inverters, skews of 0 and plus or minus 200 ps |
| hold_tb | bias_ref, cp and lpf with 0.9 pF on VTUNE, HOLD high and HOLD_SEL stepped every 8 us, UP held high |
| ron_tb | bias_ref and cp with HOLD high and 1 uA forced into VCTRL, each selection |
| r1_tb | lpf's R1 alone with 100 uA forced through it |
| lpf_tb | lpf against ideal R and C, AC |
