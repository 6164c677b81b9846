# Clock chain

The chain turns the oscillator's 4 GHz phases into the 125 MHz feedback clock and reports the ring's rotation. PH0's ph_buf drives a div_drv, two div2_cml cells divide by four, and the 1 GHz CML clock goes to a cml2cmos that clocks div8_tspc and to retime, which samples Q8. The retimed edge passes through a second cml2cmos and becomes FB_CK, so the feedback edge carries the delay of one CML flip-flop and one converter but none of the TSPC ripple. The reference path ends in the same converter, so their CMOS delays cancel in the detector.

## Cells

| Cell | Ports | Topology | Current at tt |
|---|---|---|---|
| ph_buf | INP INN OUTP OUTN IB VDD VSS | CML pair with 400 ohm rppd loads, tail of 44 unit fingers | 1.01 mA |
| div_drv | INP INN OUTP OUTN IB VDD VSS | CML pair with 1.2 kohm loads, tail of 18 unit fingers | 0.39 mA |
| div2_cml | CKP CKN QP QN IB VDD VSS | Two CML latches with tail-less clock pairs, 1 kohm loads | 1.39 mA (first), 1.61 mA (second) |
| cml2cmos | INP INN OUT VDD VSS | NMOS pair with diode loads, push-pull mirror stage, output inverter, rppd self bias | 0.18 mA at 1 GHz, 0.16 mA at 125 MHz |
| div8_tspc | CK RSTB Q2 Q4 Q8 VDD VSS | Three TSPC toggle stages in ripple, reset on the last node of each stage | 0.03 mA |
| retime | D CKP CKN QP QN IB VDD VSS | CML master-slave flip-flop, data complement from an inverter | 0.61 mA |
| rot_det | PH0P PH0N PH1P PH1N PH2P PH2N ROT IB VDD VSS | Two CML master-slave flip-flops, two comparators to CMOS, NOR2 | 0.27 mA |

The current of every biased block includes the 20 uA unit that flows through its own bias diode. Every biased block takes its IB unit on the shared PMOS diode, copies it once, and mirrors it from an NMOS reference.

### Phase buffer and divider driver

The ph_buf input pair is 36 um by 0.25 um in twelve fingers (9 um2 a device), so its offset stays within the spacing budget. The channel is kept short for gm, because the ring's drains swing only about 0.18 V a side at ss_hot (whole loop) and a 0.38 um channel would give a small-signal gain of only 1.0 at 4 GHz there, against 1.25 with this one (ss_hot). The wider pair adds 3 fF a side to the ring's drain load (83 to 86 fF, ss_hot). The tail has 44 fingers rather than 48, because its drain sits 0.2 V above the reference diode's and the mirror gains about 9 %. The inputs take the oscillator's common mode of VDD directly.

div_drv is a small pair (8 um) with 1.2 kohm loads, so the divider's coupling capacitors and clock gates are isolated from the phase buffer. Its 0.43 V swing is needed because the divider's gates see about 0.8 of it through the coupling capacitors. The 8 um pair gives a small-signal gain of 1.26 at 4 GHz at ss_hot, against 1.0 with 4 um.

### Divider latches

A CML latch with a tail current source under the clock pair and the data pair does not fit in 1.2 V in this kit. With the clock at the output common mode (about 1.0 V), the clock pair is deep in triode under the data pair and the latch stops regenerating. The clock pairs therefore have no tail. Their gates are driven through 0.15 pF cap_cmim couplers and biased through 20 kohm from an NMOS replica that carries one unit, so the DC current is a mirror of the unit (0.28 mA a clock device at balance, 28 uA/um). The coupling also makes the clock input independent of the driver's common mode, so div_drv, the first divider and PH0's buffer can all drive the same cell.

The clock devices run class AB, so the latch current rises with clock amplitude. This is why the second divider, clocked by the first divider's larger swing, draws more than the first, and why retime's clock devices are biased at a lower density (10 uA/um). The coupling's high-pass corner is near 50 MHz.

The bias density sets the divider's sensitivity. The output swing follows the clock devices' current, and the second divider is clocked by the first divider's output, so at 20 uA/um the first divider gave only 0.29 V differential at ss_hot and the second divider stalled. At 28 uA/um the first divider's output at ss_hot rises to about 0.45 V. A higher density does not help, because the clock swing then no longer commutates the clock devices (at 40 uA/um the first divider fails at 3.6 GHz with 0.2 V a side at the chain input, ss_hot). div_load's gate bias is set to the replica's 0.65 V at tt, and it stays within 50 mV of the replica at ss_hot and ff_cold.

retime and rot_det use the same latch. retime samples Q8 on the rising edge of its CKP, which must be the same polarity as the 1 GHz clock that feeds the converter for div8_tspc. Q8 then changes 500 to 555 ps after the sampling edge at tt (660 to 745 ps at ss_hot, 385 to 425 ps at ff_cold), which leaves at least 255 ps of setup and 385 ps of hold. rot_det's latches run at 40 uA with 5 kohm loads and 1 um devices, so the phase loads stay small. PH0 carries four clock gates through 55 fF couplers and PH1 and PH2 carry one data pair each, and the other phases must carry dummy loads that match.

### Rotation detector

Both samples are taken on the rising edge of PH0. In the intended rotation PH1 and PH2 are both low there, and ROT is high only in that case:

| Rotation per phase | PH1 at PH0's edge | PH2 at PH0's edge | ROT |
|---|---|---|---|
| +45 degrees | low | low | high |
| -45 degrees | high | high | low |
| 135 degrees | low | high | low |
| -135 degrees | high | low | low |

A sample of PH2 alone would accept the -135 degree rotation. The decision is correct while the effective sampling instant lies between 45 degrees before and 90 degrees after PH0's crossing. Measured with PH1 lagging by a swept angle, ROT changes between -10 and 0 degrees at 4.6 GHz and between 0 and 10 degrees at 3.4 GHz (rot_det bench, tt), so about 40 degrees remain on the tight side. Each slave output goes through a comparator of 10 uA with a push-pull mirror output, which gives full CMOS levels from static CML inputs, then into a NOR2.

### Converter and TSPC divider

cml2cmos is DC coupled, so the 125 MHz paths have no droop. An rppd of about 33 kohm sets 20 uA in the reference diode and the tail takes four times that. The diode-loaded input pair drives two unity PMOS mirrors, one straight to the output node and one through an NMOS mirror, so the output node swings rail to rail and the rising and falling delays match within 20 ps. An inverter (1 um and 2 um) drives the load.

Each div8_tspc stage is a nine-transistor TSPC flip-flop with its output node fed back as data, plus an output inverter that clocks the next stage. RSTB low cuts the stage's last pull-down and pulls that node high, so Q2, Q4 and Q8 are low in reset and the first rising clock edge after release sets Q2.

## Results

The chain bench drives ph_buf like the ring does, with a differential sine of 0.30 V a side around VDD through 50 ohm a side. ph_buf carries 30 fF a side, a rot_load and its div_drv, each block is loaded by its next stage, and FB_CK drives the CLK pin of a sg13g2_dfrbp_1. Each run lasts 30 ns with 50 steps an input cycle, and the reset is released at 2 ns. Amplitudes are differential peak values over the last 4 ns at 4.0 GHz.

| Quantity (chain bench, 4.0 GHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| ph_buf output | 0.40 V | 0.39 V | 0.39 V |
| div_drv output | 0.35 V | 0.34 V | 0.35 V |
| First div2_cml output | 0.50 V | 0.46 V | 0.52 V |
| Second div2_cml output | 0.77 V | 0.65 V | 0.81 V |
| Input rising crossing to FB_CK rising edge | 407 ps | 457 ps | 350 ps |

FB_CK counts exactly 32 input cycles in every period at 3.6, 4.0 and 4.4 GHz at all three corners. At tt the delay splits into 27 ps (ph_buf), 32 ps (div_drv), 49 ps and 40 ps (the two dividers), 45 ps (retime) and 214 ps (cml2cmos into the flip-flop pin).

| Currents at tt (chain bench, 4.0 GHz) | mA |
|---|---|
| ph_buf | 1.01 |
| div_drv | 0.39 |
| div2_cml, first | 1.39 |
| div2_cml, second | 1.61 |
| cml2cmos, 1 GHz | 0.18 |
| cml2cmos, FB_CK | 0.16 |
| div8_tspc | 0.03 |
| retime | 0.61 |
| rot_det (rot_det bench, 4 GHz) | 0.27 |

Note that the dividers draw more than their planned 1.5 mA and 1.0 mA, because of their higher clock bias and because retime follows the larger 1 GHz swing.

With 0.15 V a side at the input, both dividers still toggle at 3.6 and 4.4 GHz at ss_hot and at 4.4 GHz at ff_cold (12 ns runs). In the whole loop at ss_hot the ring's drains swing 0.17 V a side, and the chain gives 0.32 V (ph_buf), 0.30 V (div_drv), 0.43 V and 0.62 V (the dividers), with 32 input cycles in every FB_CK period after the first one following the reset release.

rot_det gives ROT high for +45 degrees and low for -45, 135 and -135 degrees at 3.4, 4.0 and 4.6 GHz at tt, and at 3.4 and 4.6 GHz at ss_hot and ff_cold. Its bench drives eight synthetic phases (0.2 V a side around 1.0 V through 400 ohm, 30 fF a side), which is the ph_buf output above.

The converter alone, driven by a 125 MHz sine of 0.2 V a side through 1 kohm, switches rail to rail with 315 ps rising and 334 ps falling delay and draws 0.17 mA (tt).

## Simulation notes

A divider whose two halves are exactly symmetric can stay at its balanced point in simulation, because nothing breaks the tie. Every divider bench injects a 300 uA, 100 ps current kick into one output of each div2_cml, after that divider's clock has started (0.3 ns for the first and 1.0 ns for the second). On silicon, noise and mismatch start the dividers.

The chain bench has about 170 transistors and runs at about 3 ms a time point on one thread (16 s for 6,000 points).
