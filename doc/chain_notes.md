# Clock chain

The chain turns the oscillator's 4 GHz phases into the 125 MHz feedback clock and reports the ring's rotation. PH0's ph_buf drives a div_drv, two div2_cml cells divide by four, and the 1 GHz CML clock goes to a cml2cmos that clocks div8_tspc and to retime, which samples Q8. The retimed edge passes through a second cml2cmos and becomes FB_CK, so the feedback edge carries the delay of one CML flip-flop and one converter but none of the TSPC ripple. The reference path ends in the same converter, so their CMOS delays cancel in the detector.

## Cells

| Cell | Ports | Topology | Current at tt |
|---|---|---|---|
| ph_buf | INP INN OUTP OUTN IB VDD VSS | CML pair with 400 ohm rppd loads, tail of 44 unit fingers | 1.00 mA |
| div_drv | INP INN OUTP OUTN IB VDD VSS | CML pair with 1.2 kohm loads, tail of 18 unit fingers | 0.38 mA |
| div2_cml | CKP CKN QP QN IB VDD VSS | Two CML latches with tail-less clock pairs, 1 kohm loads | 1.07 mA (first), 1.20 mA (second) |
| cml2cmos | INP INN OUT VDD VSS | NMOS pair with diode loads, push-pull mirror stage, output inverter, rppd self bias | 0.19 mA at 1 GHz, 0.16 mA at 125 MHz |
| div8_tspc | CK RSTB Q2 Q4 Q8 VDD VSS | Three TSPC toggle stages in ripple, reset on the last node of each stage | 0.03 mA |
| retime | D CKP CKN QP QN IB VDD VSS | CML master-slave flip-flop, data complement from an inverter | 0.43 mA |
| rot_det | PH0P PH0N PH1P PH1N PH2P PH2N ROT IB VDD VSS | Two CML master-slave flip-flops, two comparators to CMOS, NOR2 | 0.27 mA |

The current of every biased block includes the 20 uA unit that flows through its own bias diode. Every biased block takes its IB unit on the shared PMOS diode, copies it once, and mirrors it from an NMOS reference.

### Phase buffer and divider driver

The ph_buf input pair is 24 um by 0.38 um in eight fingers (9.1 um2 a device), so its offset stays within the spacing budget. The long channel costs little speed, because the pair is driven hard (0.4 V a side) and the output pole (400 ohm with 30 fF, the div_drv gates and the drains) sits near 7 GHz. The tail has 44 fingers rather than 48, because its drain sits 0.2 V above the reference diode's and the mirror gains about 9 %. The inputs take the oscillator's common mode of 1.2 V directly.

div_drv is a small pair (4 um) with 1.2 kohm loads, so the divider's coupling capacitors and clock gates are isolated from the phase buffer. Its 0.43 V swing is needed because the divider's gates see about 0.8 of it through the coupling capacitors.

### Divider latches

A CML latch with a tail current source under the clock pair and the data pair does not fit in 1.2 V in this kit. With the clock at the output common mode (about 1.0 V), the clock pair is deep in triode under the data pair and the latch stops regenerating. The clock pairs therefore have no tail. Their gates are driven through 0.15 pF cap_cmim couplers and biased through 20 kohm from an NMOS replica that carries one unit, so the DC current is a mirror of the unit (0.2 mA a clock device at balance, 20 uA/um). The coupling also makes the clock input independent of the driver's common mode, so div_drv, the first divider and PH0's buffer can all drive the same cell.

The clock devices run class AB, so the latch current rises with clock amplitude. This is why the second divider, clocked by the first divider's larger swing, draws more than the first, and why retime's clock devices are biased at half the density (10 uA/um). The coupling's high-pass corner is near 50 MHz.

retime and rot_det use the same latch. retime samples Q8 on the rising edge of its CKP, which must be the same polarity as the 1 GHz clock that feeds the converter for div8_tspc. Q8 then changes 500 to 550 ps after the sampling edge at tt (660 to 740 ps at ss_hot, 380 to 420 ps at ff_cold), which leaves at least 260 ps of setup and 380 ps of hold. rot_det's latches run at 40 uA with 5 kohm loads and 1 um devices, so the phase loads stay small. PH0 carries four clock gates through 55 fF couplers and PH1 and PH2 carry one data pair each, and the other phases must carry dummy loads that match.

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

The chain bench drives ph_buf with a 4 GHz differential sine of 0.4 V a side around 1.2 V through 50 ohm a side. ph_buf carries 30 fF a side, each block is loaded by its next stage, and FB_CK drives the CLK pin of a sg13g2_dfrbp_1. The tt column comes from chain_tt.sp (40 ns, 5 ps step).

| Quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| FB_CK frequency | 125.00 MHz | 125.1 MHz | 125.0 MHz |
| Input cycles per FB_CK cycle | 32 | 32 | 32 |
| Input rising crossing to FB_CK rising edge | 398 ps | 443 ps | 343 ps |

At tt the duty cycle is 49.9 % on FB_CK and 48.7 % on the 1 GHz CMOS clock. The delay splits into 25 ps (ph_buf), 30 ps (div_drv), 52 ps and 44 ps (the two dividers), 46 ps (retime) and 201 ps (cml2cmos into the flip-flop pin). The ss_hot and ff_cold figures come from chain_ss_hot.sp and chain_ff_cold.sp (22 ns each).

| Currents at tt (chain_tt.sp) | mA |
|---|---|
| ph_buf | 1.00 |
| div_drv | 0.38 |
| div2_cml, first | 1.07 |
| div2_cml, second | 1.20 |
| cml2cmos, 1 GHz | 0.19 |
| cml2cmos, FB_CK | 0.16 |
| div8_tspc | 0.03 |
| retime | 0.43 |
| rot_det (rot_det bench, 4 GHz) | 0.27 |

The two dividers, retime and rot_det draw 2.97 mA against 3.3 mA.

The same bench, run for 6 to 8 ns at each input frequency, gives the divider's range. The first divider toggles from 2.0 to 7.0 GHz input (the ends of the sweep) at all three corners. The second divider, clocked at a quarter of the input, toggles from 2.5 to 7.0 GHz input at tt and ff_cold, and from 3.0 to 5.0 GHz input at ss_hot. The 3.4 to 4.6 GHz band therefore has at least 0.4 GHz of margin at both ends at every corner. The second divider's low limit (a clock between 1.0 and 1.5 GHz) was not traced further, because that stage never sees a clock below 1.7 GHz.

rot_det gives ROT high for +45 degrees and low for -45, 135 and -135 degrees at 3.4, 4.0 and 4.6 GHz at tt, and at 3.4 and 4.6 GHz at ss_hot and ff_cold. Its bench drives eight synthetic phases (0.2 V a side around 1.0 V through 400 ohm, 30 fF a side).

The converter alone, driven by a 125 MHz sine of 0.2 V a side through 1 kohm, switches rail to rail with 315 ps rising and 334 ps falling delay and draws 0.17 mA (tt).

## Simulation notes

A divider whose two halves are exactly symmetric can stay at its balanced point in simulation, because nothing breaks the tie. Every divider bench injects a 300 uA, 100 ps current kick into one output of each div2_cml, after that divider's clock has started (0.3 ns for the first and 1.0 ns for the second). On silicon, noise and mismatch start the dividers.

The chain bench has about 160 transistors and runs at about 3.8 ms a time point on one thread (30 s for 8,000 points).
