# Reference path, detector, pump, filter and bias

These five cells set the loop's input side: bias_ref makes every bias current and VSS-referred voltage, ref_buf and cml2cmos turn the 125 MHz reference sine into REF_CK, pfd compares REF_CK with FB_CK, cp turns the detector pulses into charge on VCTRL, and lpf filters VCTRL into VTUNE. All figures below are schematic simulations in ngspice with the ihp-sg13g2 models. Each names its testbench and corner.

## bias_ref

The unit current is the sum of a PTAT and a CTAT current. The PTAT part comes from an 8:1 weak-inversion loop with r1 in the source of the wide side (about 5.9 uA at tt). The CTAT part is the gate-source voltage of n3, biased by a PTAT copy, held across r2 by the follower n4 (about 14.1 uA). Two PMOS copies sum them into the unit diode. The r1 to r2 ratio sets the temperature coefficient and their common scale sets the 20 uA. Both currents scale as 1/R, so Icp R1 in the loop does not move with the resistor corner. The PMOS loop mirrors, the NMOS loop pair and every output sink are cascoded, because the uncascoded loop moved 41 %/V with the supply.

A start-up device (st) injects current from nb into na until na rises, then its gate is pulled down by sd. EN low pulls the loop gates to their rails, parks the start-up and turns off every sink and voltage source.

| Port | Kind | Value at tt |
|---|---|---|
| IB_CP, IB_VCO0..3, IB_MON | sink, 1 unit | 20.07 uA |
| IB_BUF | sink, 16 units | 321 uA |
| IB_DIV | sink, 5 units | 100 uA |
| VMID | 4 units into rmid | 0.550 V |
| VMIDH | 4 units into rhi | 0.750 V |
| VVAR | 2 units into rvar, no cascode | 1.02 V |
| VG2 | 2 units into rg2 | 0.797 V |
| EN | high enables | |

Each voltage is a cascoded PMOS copy of the unit current into one rppd of width 1 um, with a cap_cmim to VSS as filter (5 pF on VMID and VMIDH, 4 pF on VVAR and VG2). VMID and VMIDH carry 4 units, so that their 6.8 kohm and 9.4 kohm source impedances move the filter's 77 pF quickly when HOLD is asserted. The voltage is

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
| VMID at 95 % during a 1 us VDD and EN ramp from 0 (bias_vdd, tt) | before the ramp ends |
| Supply current with EN low (bias_tb, tt) | 38 nA |

The static supply sensitivity of VG2 and VVAR is above 3 % of the supply change. Their 4 pF filters roll it off above about 2 MHz, but between 100 kHz and 2 MHz the oscillator sees it in full.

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

The UP source (72 fingers of 4/1 um PMOS) and the DN sink (54 fingers of 4/2 um NMOS with a 27-finger cascode) each steer through a pair of thin-oxide switches to VCTRL or to the dump node. The dump node is a unity-gain follower of VCTRL with a 160 uA tail and 2 pF. The sink current is (6 + code) steps of 5 uA from IB_CP, times 9. The code switches sit in the 5 uA reference branch, so the main sink is never switched. A replica branch (one ninth of the source, switches and sink, all on) is held at VCTRL by the matching amplifier, which drives the source gates. The UP current therefore equals the DN current at the actual VCTRL. The cascoded sink keeps Icp flat, because an uncascoded sink moved 15 % over the control window.

Each switch gate is driven by one gate stage from the detector's aligned pairs. NAND2 and NOR2 stages fold HOLD in, so HOLD parks both currents in the dump node whatever the detector does. HOLD closes a transmission gate from VCTRL to VMID, or to VMIDH when HOLD_HI is also high.

| Code ICP2..0 | Icp nominal |
|---|---|
| 000 | 270 uA |
| 100 | 450 uA |
| 111 | 585 uA |

| Result (cp_codes, UP then DN on, VCTRL from a source) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Icp at code 0, VCTRL 0.30/0.55/0.80 V | 270/274/275 uA | 262/274/276 uA | 280/283/284 uA |
| Icp at code 4 | 444/450/451 uA | 423/439/443 uA | 462/466/468 uA |
| Icp at code 7 | 575/583/584 uA | 541/566/567 uA | 599/605/607 uA |
| Largest UP/DN mismatch, codes 0, 4, 7 | 0.12 % | 0.77 % | 0.07 % |
| Supply current at code 4, pump idle, VCTRL 0.55 V | 0.79 mA | 0.76 mA | 0.81 mA |

The Icp figure is the UP current. At low VCTRL the amplifier tails lose headroom, which lowers the supply current at 0.30 V.

| Result (cp_tran, tt, code 4, detector driven at 125 MHz, VCTRL from a source) | VCTRL 0.30 V | 0.55 V | 0.80 V |
|---|---|---|---|
| Net current into VCTRL, edges in phase | +0.26 uA | -0.24 uA | -0.54 uA |
| Net current into VCTRL, REF_CK 200 ps early (+11.25 uA ideal) | +10.49 uA | +10.85 uA | +10.52 uA |
| Net current into VCTRL, REF_CK 200 ps late (-11.25 uA ideal) | -10.47 uA | -11.45 uA | -11.35 uA |
| Dump node ripple, REF_CK 200 ps early or late | 41 to 43 mV | 39 to 45 mV | 38 to 45 mV |
| Supply current of pfd and cp, edges in phase | 0.74 mA | 0.86 mA | 0.87 mA |

The in-phase residue of 0.54 uA at most is a static phase offset of under 10 ps. In cp_step, after VCTRL steps between 0.30 and 0.80 V, the matching loop settles in about 50 ns without ringing. The replica node then sits within 6 mV of VCTRL, and the dump node within 28 mV.

HOLD was checked with bias_ref and lpf in place (hold_tb, tt). VCTRL started at 0.30 V with HOLD high, and bias_ref started from rest at the same moment. VCTRL reached VMID within 2.5 mV at 5.2 us. After HOLD_HI rose, it reached VMIDH within 2.5 mV 5 us later. UP was held high throughout, and VCTRL did not move until HOLD fell. The loop-gain calibration must wait about 5 us after switching between VMID and VMIDH.

## lpf

R1 (4.67 kohm) in series with C1 (75 pF), C2 (1.75 pF) from VCTRL to VSS, R3 (2.0 kohm) from VCTRL to VTUNE and C3 (0.5 pF) from VTUNE to VSS. C1 is 80 equal cap_cmim squares, so the array can be placed as a regular grid. The oscillator's varactors put about 1.5 pF on VTUNE, so the third-pole capacitance is about 2 pF and C2 plus C3 is 3.75 pF. R3 times the whole VTUNE load is about 4 ns.

The varactors load VTUNE with far more than the 0.35 pF first planned for C3. The filter's impedance was therefore cut by three against the first plan. Icp and C1 were tripled, R1 was divided by three, and C2 plus C3 became 3.75 pF with R3 C3 near 4 ns. The loop response stays the same and the varactor load is absorbed into C3.

| Result (lpf_tb, tt, 1.5 pF on VTUNE) | Cell | Ideal R and C |
|---|---|---|
| abs(Z) at VCTRL, 10 kHz | 202.1 kohm | 202.2 kohm |
| abs(Z) at VCTRL, 1 MHz | 4.855 kohm | 4.852 kohm |
| abs(Z) at VCTRL, 10 MHz | 2.937 kohm | 2.938 kohm |
| Phase of Z at 1 MHz | -0.530 rad | -0.530 rad |

## Testbenches

The testbenches are scratch decks and are not in the repository. Each drives the cell from ideal sources with real edges and a source impedance, and loads it with its next stage.

| Testbench | Contents |
|---|---|
| bias_tb | bias_ref with every IB port on its count of unit PMOS diodes, operating point and temperature sweep |
| bias_vdd | the same, with VDD at 1.14, 1.20 and 1.26 V, and a VDD and EN ramp from 0 |
| ref_tb | sine source with 50 ohm and 1 pF on INP, 50 ohm and 1 pF on INN, ref_buf, cml2cmos, a dfrbp clock pin |
| pfd_tb | pfd with REF_CK and FB_CK through kit inverters, skews of 0 and plus or minus 200 ps |
| cp_codes | cp operating points, UP or DN held on, VCTRL from a source at 0.30, 0.55 and 0.80 V, codes 0, 4 and 7 |
| cp_tran | pfd driving cp at 125 MHz, VCTRL from a source |
| cp_step | VCTRL stepped between 0.30 and 0.80 V, matching loop settling |
| hold_tb | bias_ref, cp and lpf with HOLD and HOLD_HI sequenced |
| lpf_tb | lpf against ideal R and C, AC |
