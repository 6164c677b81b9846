# Clock chain

The chain turns the oscillator's 4 GHz phases into the 125 MHz feedback clock and reports the ring's rotation. PH0's ph_buf drives a div_drv, two div2_cml cells divide by four, and the 1 GHz CML clock goes to a cml2cmos that clocks div8_tspc and to retime, which samples Q8. The retimed edge passes through a second cml2cmos and becomes FB_CK, so the feedback edge carries the delay of one CML flip-flop and one converter but none of the TSPC ripple. The reference path ends in the same converter, so their CMOS delays cancel in the detector.

## Cells

| Cell | Ports | Topology | Current at tt |
|---|---|---|---|
| ph_buf | INP INN OUTP OUTN IB VDD VSS | CML pair with 400 ohm rppd loads, tail of 44 unit fingers | 1.01 mA |
| div_drv | INP INN OUTP OUTN IB VDD VSS | CML pair with 1.2 kohm loads, tail of 18 unit fingers | 0.39 mA |
| div2_cml | CKP CKN QP QN IB VDD VSS | Two CML latches with tail-less clock pairs, cross pairs 1.75 times the data pairs, 1.5 kohm loads | 1.06 mA (first), 1.19 mA (second) |
| cml2cmos | INP INN OUT VDD VSS | NMOS pair with diode loads, push-pull mirror stage, output inverter, rppd self bias | 0.18 mA at 1 GHz, 0.16 mA at 125 MHz |
| div8_tspc | CK RSTB Q2 Q4 Q8 VDD VSS | Three TSPC toggle stages in ripple, reset on the last node of each stage | 0.03 mA |
| retime | D CKP CKN QP QN IB VDD VSS | CML master-slave flip-flop with tailed clock pairs, data complement from an inverter | 0.35 mA |
| rot_det | PH0P PH0N PH1P PH1N PH2P PH2N RSTB ROT IB VDD VSS | Two CML master-slave flip-flops, two comparators to CMOS, NOR2, reset from RING_EN | 0.27 mA |

The current of every biased block includes the 20 uA unit that flows through its own bias diode. Every biased block takes its IB unit on the shared PMOS diode, copies it once, and mirrors it from an NMOS reference.

### Phase buffer and divider driver

The ph_buf input pair is 36 um by 0.25 um in twelve fingers (9 um2 a device), so its offset stays within the spacing budget. The channel is kept short for gm, because the ring's drains swing only about 0.18 V a side at ss_hot (whole loop) and a 0.38 um channel would give a small-signal gain of only 1.0 at 4 GHz there, against 1.25 with this one (ss_hot). The wider pair adds 3 fF a side to the ring's drain load (83 to 86 fF, ss_hot). The tail has 44 fingers rather than 48, because its drain sits 0.2 V above the reference diode's and the mirror gains about 9 %. The inputs take the oscillator's common mode of VDD directly.

div_drv is a small pair (8 um) with 1.2 kohm loads, so the divider's coupling capacitors and clock gates are isolated from the phase buffer. Its 0.43 V swing is needed because the divider's gates see about 0.8 of it through the coupling capacitors. The 8 um pair gives a small-signal gain of 1.26 at 4 GHz at ss_hot, against 1.0 with 4 um.

### Divider latches

A CML latch with a tail current source under the clock pair and the data pair does not fit in 1.2 V in this kit. With the clock at the output common mode (about 1.0 V), the clock pair is deep in triode under the data pair and the latch stops regenerating. The clock pairs therefore have no tail. Their gates are driven through 0.15 pF cap_cmim couplers and biased through 20 kohm from an NMOS replica that carries one unit, so the DC current is a mirror of the unit (0.2 mA a clock device at balance, 20 uA/um). The coupling also makes the clock input independent of the driver's common mode, so div_drv, the first divider and PH0's buffer can all drive the same cell.

The clock devices run class AB, so the latch current rises with clock amplitude. This is why the second divider, clocked by the first divider's larger swing, draws more than the first. The coupling's high-pass corner is near 50 MHz.

A divider must leave its balanced state by itself, because nothing but noise and mismatch starts it on silicon. The first loop's cell (equal data and cross pairs, 1 kohm loads, 28 uA/um) did not. At small clock swings it ran free near 4 GHz instead of dividing, and under a large clock its balanced state was stable: at ss_hot, 2 GHz and 0.26 V a side, a second stage started from rest stayed balanced for 30 ns, and a charge of 3 uA for 40 ps into one output died away where 30 uA started it. The cross pairs are therefore 1.75 times the data pairs, which makes the balanced state unstable, and the clock devices run at 20 uA/um with 1.5 kohm loads, which keeps the 0.3 V swing a side at 0.2 mA a latch with less current. With no clock at its input, the divider runs free (1.979 GHz at ss_hot in the ring start run, runs/ring_divider_start.md), so a divided count alone does not show that the ring runs.

| Variant (scratch runs of the divider deck at ss_hot, coarser grids) | Least swing a side, first stage, 4.6 and 3.4 GHz | Second stage, 2.3 and 1.7 GHz |
|---|---|---|
| First loop's cell | none up to 93 mV (4.6 GHz) | none up to 132 mV (2.3 GHz) |
| Cross pairs 1.5 times the data pairs, 1 kohm, 28 uA/um | 43 and 92 mV | 133 and 146 mV |
| 1.5 kohm loads, equal pairs, 28 uA/um | 45 and 90 mV | 131 and 145 mV |
| Cross pairs 1.5 times and 1.5 kohm, 28 uA/um | 37 and 54 mV | 81 and 116 mV |
| Cross pairs 1.5 times and 1.5 kohm, 20 uA/um | 34 and 31 mV | 84 and 91 mV |
| Cross pairs 1.75 times, 1.5 kohm, 20 uA/um (as built) | 39 and 28 mV | 60 and 82 mV |
| Cross pairs 1.5 times and 2 kohm, 14 uA/um | 47 and 38 mV | 63 mV, none at 1.7 GHz |

div_load's gates are biased from a 0.5 um diode at the replica's density, fed through 60 kohm, so the bias follows the replica over temperature (0.619, 0.613 and 0.611 V against the replica's 0.607, 0.617 and 0.584 V at tt, ss_hot and ff_cold). Its dummy gates are 21 um a side rather than the divider's 20 um, because the divider's clock devices have drains that move against their gates and a dummy with its drain at VSS lacks that Miller charge.

retime and rot_det use the same latch with equal pairs, which is enough there because their data inputs are always driven. retime's clock pairs have a tail of about 140 uA a latch. It fits because the AC-coupled clock gates are biased from a replica standing on 10 kohm (0.80 to 0.86 V at the corners), below the clock's common mode, and it keeps the latch current from following the clock's amplitude and its VDD-referred common mode (Path delays in pushing.md). retime samples Q8 on the rising edge of its CKP, which must be the same polarity as the 1 GHz clock that feeds the converter for div8_tspc. Q8 then changes 500 to 555 ps after the sampling edge at tt (660 to 745 ps at ss_hot, 385 to 425 ps at ff_cold), which leaves at least 255 ps of setup and 385 ps of hold. rot_det's latches run at 40 uA with 5 kohm loads and 1 um devices, so the phase loads stay small. PH0 carries four clock gates a side through 55 fF couplers and PH1 and PH2 carry one data pair each. The other phases carry copies of both (Phase loads).

### Rotation detector

Both samples are taken on the rising edge of PH0. In the intended rotation PH1 and PH2 are both low there, and ROT is high only in that case:

| Rotation per phase | PH1 at PH0's edge | PH2 at PH0's edge | ROT |
|---|---|---|---|
| +45 degrees | low | low | high |
| -45 degrees | high | high | low |
| 135 degrees | low | high | low |
| -135 degrees | high | low | low |

A sample of PH2 alone would accept the -135 degree rotation. The decision is correct while the effective sampling instant lies between 45 degrees before and 90 degrees after PH0's crossing. Measured with PH1 lagging by a swept angle, ROT changes between -10 and 0 degrees at 4.6 GHz and between 0 and 10 degrees at 3.4 GHz (rot_det bench, tt), so about 40 degrees remain on the tight side. Each slave output goes through a comparator of 10 uA with a push-pull mirror output, which gives full CMOS levels from static CML inputs, then into a NOR2.

When PH0 stops, its coupled clock gates settle to the replica's level, both clock devices of each latch carry 20 uA, and the cross pairs (gain below 1 at 10 uA a device) lose their state. The latches fall to balance within a few nanoseconds, and ROT is then set by the comparators at zero input. With a unity mirror in both comparators that gave ROT high (1.14 V) with PH0 stopped at tt, which is the stale ROT that a dead ring would show. The first comparator's PMOS mirror is therefore twice the diode, so at balance it reads a high PH1, and ROT is low whenever the first sample has no clock. A latch output of 0.2 V a side steers the whole 10 uA and overrides the 2 to 1 ratio, so sampling is unchanged.

RSTB is driven by RING_EN. While it is low, an inverter turns on two NMOS of 0.5 um that pull the first sample's master and slave to a high PH1, and ROT is low. They draw about 0.15 mA each through the 5 kohm loads, which puts the master 0.73 V and the slave 0.85 V from balance at tt, against the latch's 0.2 V swing. The logic clears its own copy of ROT with RING_EN as well. The reset draws about 0.3 mA while the ring is off and nothing while it runs.

### Phase loads

Every phase carries the same share of rot_det. rot_load copies the clock input on PH1 to PH7, and rot_dload copies the data input of PH1 on PH0 and PH3 to PH7. rot_dload is rot_det's data pair with its 5 kohm loads and a 1 um tail. The tail's gate is biased from a diode at the density of rot_det's replica, so the pair carries about the 20 uA that it carries at rest in rot_det (19.8, 16.7 and 24.2 uA at tt, ss_hot and ff_cold). rot_load's gates are biased in the same way, and its dummy gates are 5.4 um a side rather than four 1 um devices, for the same Miller charge as div_load's.

| Cell | Ports | Contents | Current at tt |
|---|---|---|---|
| div_load | CKP CKN VDD VSS | Coupler, bias and dummy gates of one div2_cml clock input | 0.01 mA |
| rot_load | INP INN VDD VSS | Coupler, bias and dummy gates of rot_det's clock input | 0.01 mA |
| rot_dload | INP INN VDD VSS | Data pair, loads and tail of one rot_det sample | 0.03 mA |

The loads were compared by their admittance at 4 GHz, each input driven by an ideal phase of 0.2 V a side around 1.0 V with the rotation at +45 degrees (admittance deck). Capacitance is the imaginary part over the angular frequency, a side.

| Input (admittance deck, 4 GHz) | tt | ss_hot | ff_cold |
|---|---|---|---|
| rot_det clock input, PH0 | 9.64 fF | 9.52 fF | 9.72 fF |
| rot_load | 9.73 fF | 9.51 fF | 9.93 fF |
| rot_load, first loop's (4 um dummies, mid-supply bias) | 8.19 fF | 7.92 fF | 8.48 fF |
| rot_det data input, PH1 | 1.07 fF | 1.05 fF | 1.11 fF |
| rot_det data input, PH2 | 1.20 fF | 1.17 fF | 1.26 fF |
| rot_dload | 1.61 fF | 1.54 fF | 1.71 fF |
| div2_cml clock input | 26.8 fF | 26.4 fF | 27.3 fF |
| div_load | 26.6 fF | 25.5 fF | 27.7 fF |

A phase's share of rot_det at tt is now 11.3 fF on PH0, 10.8 fF on PH1, 10.9 fF on PH2 and 11.3 fF on PH3 to PH7, against 9.6, 9.3, 9.4 and 8.2 fF in the first loop. The remaining difference comes from rot_dload. In rot_det the data pair's tail is switched by PH0, and a pair biased at rest shows 0.4 to 0.55 fF more than the clocked one. A pair with no tail current still shows 1.26 fF, so no DC bias of the same devices removes it.

### Converter and TSPC divider

cml2cmos is DC coupled, so the 125 MHz paths have no droop. An rppd of about 33 kohm sets 20 uA in the reference diode and the tail takes four times that. The diode-loaded input pair drives two unity PMOS mirrors, one straight to the output node and one through an NMOS mirror, so the output node swings rail to rail and the rising and falling delays match within 20 ps. An inverter (1 um and 2 um) drives the load.

Each div8_tspc stage is a nine-transistor TSPC flip-flop with its output node fed back as data, plus an output inverter that clocks the next stage. RSTB low cuts the stage's last pull-down and pulls that node high, so Q2, Q4 and Q8 are low in reset and the first rising clock edge after release sets Q2.

## Results

The chain bench drives ph_buf like the ring does, with a differential sine of 0.30 V a side around VDD through 50 ohm a side. ph_buf carries 30 fF a side, a rot_load and its div_drv, each block is loaded by its next stage, and FB_CK drives the CLK pin of a sg13g2_dfrbp_1. Each run lasts 30 ns with 50 steps an input cycle, and the reset is released at 2 ns. Amplitudes are differential peak values over the last 4 ns at 4.0 GHz. The chain bench's divider figures were taken with the first loop's divider (1 kohm loads, equal pairs, 28 uA/um) and with its kicks.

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
| div2_cml, first (divider current deck) | 1.06 |
| div2_cml, second (divider current deck) | 1.19 |
| cml2cmos, 1 GHz | 0.18 |
| cml2cmos, FB_CK | 0.16 |
| div8_tspc | 0.03 |
| retime (retime current deck, 1 GHz clock of 0.4 V a side) | 0.35 |
| rot_det (rot_det bench, 4 GHz) | 0.27 |

The divider current deck drives the first div2_cml through 1.2 kohm a side with 0.18 V a side at its pins at 4.0 GHz, and loads the second with cml2cmos and retime. The two dividers draw 2.25 mA together against the planned 2.5 mA (1.5 mA and 1.0 mA). The second draws more than its share, because its class-AB clock devices follow the first divider's output of 0.28 V a side. At ss_hot they draw 0.93 and 0.98 mA, and at ff_cold 1.15 and 1.36 mA.

rot_det gives ROT high for +45 degrees and low for -45, 135 and -135 degrees at 3.4, 4.0 and 4.6 GHz at tt, and at 3.4 and 4.6 GHz at ss_hot and ff_cold (rot_det bench of the first loop, before the reset). Its bench drives eight synthetic phases (0.2 V a side around 1.0 V through 400 ohm, 30 fF a side), which is the ph_buf output above.

The reset is checked by `benches/rot_det.sp` (`make deck STEP=rot_det CORNER=tt`, schematic). It drives the same synthetic phases, loads them with rot_det's copies and the eight div_drv as in elvox_pll, and drives the first div2_cml from PH0's div_drv with the rest of the feedback divider behind it. RING_EN comes through 100 ohm with 50 ps edges. One 30 ns transient runs the ring forward at 4.0 GHz, stops it with RING_EN high, takes RING_EN low, raises it with the ring still stopped, restarts the ring forward and finally runs it reversed after another reset. ROT is read as a logic level in the last nanosecond of each segment.

| Segment (rot_det bench, schematic) | Wanted ROT | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| forward, 4.0 GHz | 1 | 1 | 1 | 1 |
| ring stopped, RING_EN high | 0 | 0 | 0 | 0 |
| RING_EN low | 0 | 0 | 0 | 0 |
| RING_EN high, ring still stopped | 0 | 0 | 0 | 0 |
| forward again | 1 | 1 | 1 | 1 |
| reversed, after a reset | 0 | 0 | 0 | 0 |

The first div2_cml divides PH0 by two in the forward segment at all three corners. With PH0 stopped it runs free at 2.181, 1.996 and 2.319 GHz at tt, ss_hot and ff_cold, which the ring check would count as 139.6, 127.7 and 148.4 Q4 edges in 64 cycles, inside its 96 to 160. Each run took 51 to 69 s of CPU. Before the comparator's mirror was doubled, the tt run gave 1 with the ring stopped and RING_EN high, and ROT drifted up through 0.3 V within 4 ns after the reset was released with the ring stopped.

The converter alone, driven by a 125 MHz sine of 0.2 V a side through 1 kohm, switches rail to rail with 315 ps rising and 334 ps falling delay and draws 0.17 mA (tt).

### Divider sensitivity

The model bench's divider step (benches/divider.sp) finds each stage's least input swing without a kick. The first stage is driven through 1.2 kohm a side, as from div_drv, and loaded by the second stage with its converter and retime. A second copy of the second stage is driven alone at half the frequency through 1 kohm a side, as from the first stage. Both sources are sines around a CML common mode, and their amplitude rises in eight steps of 8 ns from rest (0.04 to 0.22 V a side at the source). A step passes when every output cycle in its last 5 ns holds exactly two input cycles and the output runs to both ends of the window. Input cycles are counted on the source, because a free-running stage kicks back onto its pins at twice its own rate. The least swing is the input swing a side at the pins, measured from peak to peak, in the lowest step above the last failing one. The grid's steps are about 17 mV at the pins, so the figures are upper bounds.

| Least swing a side, worse stage (divider step, schematic) | 3.4 GHz | 3.8 GHz | 4.2 GHz | 4.6 GHz |
|---|---|---|---|---|
| tt | 71.4 mV | 63.3 mV | 60.7 mV | 58.7 mV |
| ss_hot | 82.3 mV | 79.8 mV | 78.0 mV | 59.8 mV |
| ff_cold | 81.9 mV | 63.4 mV | 60.7 mV | 58.4 mV |
| ss_hot at -40 C | 63.3 mV | 61.1 mV | 59.6 mV | 41.8 mV |
| ff_cold at 1.14 V and 125 C | 101.5 mV | 98.4 mV | 95.7 mV | 77.8 mV |
| tt at 1.14 V and -40 C | 64.8 mV | 62.2 mV | 60.1 mV | 58.6 mV |

The second stage sets every figure. The first stage divides from 24 to 40 mV a side over the same runs. The three corners were run with the tailed retime as load, and the crossings with the earlier, tail-less one. The new load moved the second stage at ff_cold and 3.4 GHz up by one step of the grid (from 66.7 mV). Half the ring's least swing, about 0.15 V a side at ss_hot, lies above every figure, the fast, hot and low-supply crossing at 3.4 GHz being the closest (1.48 times). The step prints div_margin, half of the ring step's least swing over the worst figure, only when the ring step has run in the same model bench.

## Simulation notes

A divider whose two halves are exactly symmetric can stay at its balanced point in simulation, because nothing breaks the tie. A divider whose balanced state is stable will stay there on silicon too, so the divider step uses no kick, and the divider must start from the small asymmetries of its loads and from rounding. The loop bench still injects a 300 uA, 100 ps current kick into one output of each div2_cml, after that divider's clock has started.

The divider step runs four transients of 64 ns with 40 steps an input cycle, about 2 CPU-minutes a corner (2.1 at tt).

The chain bench has about 170 transistors and runs at about 3 ms a time point on one thread (16 s for 6,000 points).
