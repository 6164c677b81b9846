# Clock chain

The chain turns the oscillator's 4 GHz phases into the 125 MHz feedback clock and reports the ring's rotation. PH0's ph_buf drives a div_drv, two div2_cml cells divide by four, and the 1 GHz CML clock goes to a cml2cmos that clocks div8_tspc and to retime, which samples Q8. The retimed edge passes through a second cml2cmos and becomes FB_CK, so the feedback edge carries the delay of one CML flip-flop and one converter but none of the TSPC ripple. The reference path ends in the same converter, so their CMOS delays cancel in the detector.

## Cells

| Cell | Ports | Topology | Current at tt (chain bench) |
|---|---|---|---|
| ph_buf | INP INN OUTP OUTN IB VREG VDD VSS | CML pair with 400 ohm rppd loads on VREG, tail of 44 unit fingers | 0.905 mA |
| div_drv | INP INN OUTP OUTN IB VDD VSS | CML pair with 1.2 kohm loads, tail of 18 unit fingers | 0.328 mA |
| div2_cml | CKP CKN QP QN IB VDD VSS | Two CML latches with tail-less clock pairs, cross pairs 1.75 times the data pairs, 1.5 kohm loads | 1.021 mA (first), 1.220 mA (second) |
| cml2cmos | INP INN OUT VDD VSS | NMOS pair with diode loads, push-pull mirror stage, output inverter, rppd self bias | 0.181 mA at 1 GHz, 0.158 mA at 125 MHz |
| div8_tspc | CK RSTB Q2 Q4 Q8 VDD VSS | Three TSPC toggle stages in ripple, reset on the last node of each stage | 0.030 mA |
| retime | D CKP CKN QP QN IB VDD VSS | CML master-slave flip-flop with tailed clock pairs, data complement from an inverter | 0.357 mA |
| rot_det | PH0P PH0N PH1P PH1N PH2P PH2N RSTB ROT IB VDD VSS | Two CML master-slave flip-flops, two comparators to CMOS, NOR2, reset while RSTB (RING_EN) is low | 0.263 mA (rot_det bench, 4 GHz) |

The currents are from the chain bench on the present cells (commit e32f671), and the current of every biased block includes the 20 uA unit that flows through its own bias diode. Every biased block takes its IB unit on its own PMOS diode, copies it once, and mirrors it from an NMOS reference.

### Phase buffer and divider driver

The ph_buf input pair is 36 um by 0.25 um in twelve fingers (9 um2 a device), so its offset stays within the phase-spacing budget. The channel is kept short for gm, because the ring's drains swing least at ss_hot (`ring_swing_min_v`), and a 0.38 um channel gives too little gain at 4 GHz there. The tail has 44 fingers, which gave 0.96 mA with its drain at 0.65 V. The inputs take the drains' common mode, VREG, directly, so the tail's drain sits lower than it did with the drains on VDD, and the tail carries 0.905 mA at tt.

div_drv is a small pair (8 um) with 1.2 kohm loads, so the divider's coupling capacitors and clock gates are isolated from the phase buffer. Its swing is needed because the divider's gates see about 0.8 of it through the coupling capacitors.

### Divider latches

A CML latch with a tail current source under the clock pair and the data pair does not fit in 1.2 V in this kit. With the clock at the output common mode (about 1.0 V), the clock pair is deep in triode under the data pair and the latch stops regenerating. The clock pairs therefore have no tail. Their gates are driven through 0.15 pF cap_cmim couplers and biased through 20 kohm from an NMOS replica that carries one unit, so the DC current is a mirror of the unit (0.2 mA a clock device at balance, 20 uA/um). The coupling also makes the clock input independent of the driver's common mode, so div_drv, the first divider and PH0's buffer can all drive the same cell. The coupling's high-pass corner is near 50 MHz.

The clock devices run class AB, so the latch current rises with clock amplitude. This is why the second divider, clocked by the first divider's larger swing, draws more than the first.

A divider must leave its balanced state by itself, because nothing but noise and mismatch starts it on silicon. The cross pairs are therefore 1.75 times the data pairs, which makes the balanced state unstable, and the clock devices run at 20 uA/um with 1.5 kohm loads, which keeps about 0.3 V a side at 0.2 mA a latch. Equal pairs with 1 kohm loads, as first built, had a stable balanced state under a large clock (see the failure notes). With no clock at its input, the divider runs free near 2 GHz (runs/ring_divider_start.md), so a divided count alone does not show that the ring runs.

div_load's gates are biased from a 0.5 um diode at the replica's density, fed through 60 kohm, so the bias follows the replica over temperature. Its dummy gates are 21 um a side rather than the divider's 20 um, because the divider's clock devices have drains that move against their gates and a dummy with its drain at VSS lacks that Miller charge.

retime and rot_det use the same latch with equal pairs, which is enough there because their data inputs are always driven. retime's clock pairs have a tail of about 140 uA a latch. It fits because the AC-coupled clock gates are biased from a replica standing on 10 kohm, below the clock's common mode, and it keeps the latch current from following the clock's amplitude and its VDD-referred common mode (Supply pushing, "Design"). retime samples Q8 on the rising edge of its CKP, which must be the same polarity as the 1 GHz clock that feeds the converter for div8_tspc. The chain bench gives Q8's timing in that cycle (Chain bench). rot_det's latches run at 40 uA with 5 kohm loads and 1 um devices, so the phase loads stay small. PH0 carries four clock gates a side through 55 fF couplers and PH1 and PH2 carry one data pair each. The other phases carry copies of both (Phase loads).

### Rotation detector

Both samples are taken on the rising edge of PH0. In the intended rotation PH1 and PH2 are both low there, and ROT is high only in that case:

| Rotation per phase | PH1 at PH0's edge | PH2 at PH0's edge | ROT |
|---|---|---|---|
| +45 degrees | low | low | high |
| -45 degrees | high | high | low |
| 135 degrees | low | high | low |
| -135 degrees | high | low | low |

A sample of PH2 alone would accept the -135 degree rotation. The decision is correct while the effective sampling instant lies between 45 degrees before and 90 degrees after PH0's crossing. Each slave output goes through a comparator of 10 uA with a push-pull mirror output, which gives full CMOS levels from static CML inputs, then into a NOR2.

The notes bench rot_det (benches/rot_rotation.sp) drives four copies of rot_det, each from synthetic phases of 0.2 V a side around 0.67 V through 400 ohm with 30 fF a side, as a phase buffer drives them, and reads ROT over the last 1 ns of 6 ns. One run sets the four rotations of the table. Two more runs keep PH2 lagging by 90 degrees and set PH1's lag to -10, 0, 10, 20, 25, 30, 35 and 40 degrees. ROT goes high once PH1's lag passes the effective sampling instant, so the last low and the first high reading place that instant after PH0's crossing. The runs below are at commit e32f671.

| rot_det bench | ROT at +45, -45, 135, -135 degrees | ROT's edge in PH1's lag |
|---|---|---|
| tt, 3.4 GHz | 1, 0, 0, 0 | 20 to 25 degrees |
| tt, 4.0 GHz | 1, 0, 0, 0 | |
| tt, 4.6 GHz | 1, 0, 0, 0 | 10 to 20 degrees |
| ss_hot, 3.4 GHz | 1, 0, 0, 0 | 30 to 35 degrees |
| ss_hot, 4.6 GHz | 1, 0, 0, 0 | 10 to 20 degrees |
| ff_cold, 3.4 GHz | 1, 0, 0, 0 | 10 to 20 degrees |
| ff_cold, 4.6 GHz | 1, 0, 0, 0 | 0 to 10 degrees |

ROT is high for the +45 degree rotation alone at every frequency and corner run. In that rotation PH1 crosses 45 degrees after PH0, so the decision's margin on the tight side is 45 degrees less the edge, at least 10 degrees (ss_hot, 3.4 GHz). With the phases centred on 1.0 V, as the buffers gave them with their loads on VDD (commit 6f6188c), the edges at tt, 4.6 GHz and ss_hot, 3.4 GHz lay 10 and 5 degrees earlier and the margin was 15 degrees. The effective sampling instant lies later in the cycle at the lower frequency.

When PH0 stops, its coupled clock gates settle to the replica's level, both clock devices of each latch carry 20 uA, and the cross pairs (gain below 1 at 10 uA a device) lose their state. The latches fall to balance within a few nanoseconds, and ROT is then set by the comparators at zero input. With a unity mirror in both comparators that gave ROT high (1.14 V) with PH0 stopped at tt, which is the stale ROT that a dead ring would show. The second comparator's PMOS mirror is therefore twice the diode, so at balance it reads a high PH2, and ROT is low whenever the second sample has no clock. A latch output of 0.2 V a side steers the whole 10 uA and overrides the 2 to 1 ratio, but a sample taken near its phase's crossing regenerates slowly and the offset moves the decision later. The offset sits on PH2, which crosses 90 degrees after PH0 in the +45 degree rotation, and not on PH1, which crosses 45 degrees after it. Placed on PH1 it moved PH1's edge in the table above past 45 degrees at ss_hot and 3.4 GHz, so the +45 degree rotation read ROT low there (notes bench rot_det, commit d1bc4d9). With the offset on PH2 the table above is unchanged (notes bench rot_det at tt, ss_hot and ff_cold, commit d1bc4d9).

RSTB is driven by RING_EN. While it is low, an inverter turns on two NMOS of 0.5 um that pull the second sample's master and slave to a high PH2, and ROT is low. They draw about 0.15 mA each through the 5 kohm loads, which puts the master 0.73 V and the slave 0.85 V from balance at tt, against the latch's 0.2 V swing. The logic clears its own copy of ROT with RING_EN as well. The reset draws about 0.3 mA while the ring is off and nothing while it runs.

### Phase loads

Every phase carries the same share of rot_det. rot_load copies the clock input on PH1 to PH7, and rot_dload copies the data input of PH1 on PH0 and PH3 to PH7. rot_dload is rot_det's data pair with its 5 kohm loads and a 1 um tail. The tail's gate is biased from a diode at the density of rot_det's replica, so the pair carries about the 20 uA that it carries at rest in rot_det. rot_load's gates are biased in the same way, and its dummy gates are 5.4 um a side rather than four 1 um devices, for the same Miller charge as div_load's.

| Cell | Ports | Contents | Current at tt |
|---|---|---|---|
| div_load | CKP CKN VDD VSS | Coupler, bias and dummy gates of one div2_cml clock input | 0.01 mA |
| rot_load | INP INN VDD VSS | Coupler, bias and dummy gates of rot_det's clock input | 0.01 mA |
| rot_dload | INP INN VDD VSS | Data pair, loads and tail of one rot_det sample | 0.03 mA |

The notes bench admittance (benches/admittance.sp) drives each input and each copy by its own ideal phase of 0.2 V a side around 0.67 V at 4 GHz, with PH1 and PH2 lagging by 45 and 90 degrees, and takes the capacitance a side from the fundamental of the P side's current over the last 2 ns of 5 ns.

| Input capacitance a side, 4 GHz (admittance, commit e32f671) | tt | ss_hot | ff_cold |
|---|---|---|---|
| rot_det clock input, PH0 | 9.45 fF | 9.25 fF | 9.61 fF |
| rot_load | 9.55 fF | 9.26 fF | 9.84 fF |
| rot_det data input, PH1 | 1.14 fF | 1.13 fF | 1.16 fF |
| rot_det data input, PH2 | 1.27 fF | 1.24 fF | 1.30 fF |
| rot_dload | 1.52 fF | 1.46 fF | 1.61 fF |
| div2_cml clock input | 23.49 fF | 23.20 fF | 24.39 fF |
| div_load | 25.57 fF | 24.21 fF | 26.97 fF |

In rot_det the data pair's tail is switched by PH0, and a pair biased at rest shows a little more capacitance than the clocked one, so rot_dload is slightly heavier than the data input it copies.

### Converter and TSPC divider

cml2cmos is DC coupled, so the 125 MHz paths have no droop. An rppd of about 33 kohm sets 20 uA in the reference diode and the tail takes four times that. The diode-loaded input pair drives two unity PMOS mirrors, one straight to the output node and one through an NMOS mirror, so the output node swings rail to rail and the rising and falling delays nearly match (ref_path bench, Reference path). An inverter (1 um and 2 um) drives the load.

Each div8_tspc stage is a nine-transistor TSPC flip-flop with its output node fed back as data, plus an output inverter that clocks the next stage. RSTB low cuts the stage's last pull-down and pulls that node high, so Q2, Q4 and Q8 are low in reset and the first rising clock edge after release sets Q2.

## Chain bench

The notes bench chain (benches/chain.sp) drives ph_buf as the ring does, with a differential sine of 0.30 V a side around VREG through 50 ohm a side. ph_buf carries 30 fF a side, a rot_load and its div_drv, each block is loaded by its next stage as in elvox_pll, and FB_CK drives the CLK pin of a sg13g2_dfrbp_1. Each biased block takes one 20 uA unit and has its own supply source. The dividers start from rest with no kick. Each run lasts 30 ns with 50 steps an input cycle, and the reset is released at 2 ns. Amplitudes are differential peak values over the last 4 ns, currents are means over the last 8 ns, and delays are means over the FB_CK edges after 10 ns, each stage's delay taken from the latest crossing of the stage before it.

| Chain bench, 4.0 GHz, commit e32f671 | tt | ss_hot | ff_cold |
|---|---|---|---|
| ph_buf output | 0.358 V | 0.363 V | 0.350 V |
| div_drv output | 0.323 V | 0.306 V | 0.317 V |
| First div2_cml output | 0.511 V | 0.455 V | 0.518 V |
| Second div2_cml output | 0.819 V | 0.709 V | 0.849 V |
| Input crossing to FB_CK rising edge | 465.5 ps | 541.6 ps | 404.3 ps |
| ph_buf and div_drv current | 0.905, 0.328 mA | 0.883, 0.300 mA | 0.935, 0.349 mA |
| First and second div2_cml current | 1.021, 1.220 mA | 0.896, 1.007 mA | 1.104, 1.377 mA |
| CPU seconds of the three runs | 81.5 | 71.4 | 72.7 |

At tt the delay splits into 28.0 ps (ph_buf), 32.7 ps (div_drv), 73.9 ps and 72.9 ps (the two dividers), 52.9 ps (retime) and 205.0 ps (cml2cmos into the flip-flop pin). FB_CK counts exactly 32 input cycles in each of the last two periods at 3.6, 4.0 and 4.4 GHz at tt, ss_hot and ff_cold. Q8 changes 508.9 to 561.1 ps after retime's sampling edge at tt, 669.7 to 750.0 ps at ss_hot and 391.3 to 430.8 ps at ff_cold, which leaves at least 250 ps of setup and 391 ps of hold in the 1 ns cycle. The two dividers draw 2.24 mA together at tt against the plan's 2.5 mA (1.5 mA and 1.0 mA), and the second draws more than its 1.0 mA at tt and ff_cold because its class-AB clock devices follow the first divider's swing (divider_current in `signoff/pending`).

With the phases on VREG, div_drv's pair sits lower and its tail leaves saturation, so it draws 0.30 to 0.35 mA against 0.393 mA when the chain ran with the drains on VDD (commit ee0eee9), and its output swing is 14 to 16 % lower, the other stages' 4 to 12 % (Design failures, "Core on the rail"). The chain still divides by 32 at every frequency and corner run.

## Divider sensitivity

The model bench's divider step (benches/divider.sp, `make deck STEP=divider`) finds each stage's least input swing without a kick. The first stage is driven through 1.2 kohm a side, as from div_drv, and loaded by the second stage with its converter and retime. A second copy of the second stage is driven alone at half the frequency through 1 kohm a side, as from the first stage. Both sources are sines around a CML common mode, and their amplitude rises in eight steps of 8 ns from rest (0.04 to 0.22 V a side at the source). A step passes when every output cycle in its last 5 ns holds exactly two input cycles and the output runs to both ends of the window. Input cycles are counted on the source, because a free-running stage kicks back onto its pins at twice its own rate. The least swing is the input swing a side at the pins, measured from peak to peak, in the lowest step above the last failing one. The grid's steps are about 17 mV at the pins, so the figures are upper bounds.

The step prints the worse stage's least swing at 3.4 and 4.6 GHz (`div_min_swing_mv`), and `div_margin`, half of the ring step's least swing over the worst of them, when the ring step has run in the same model bench. The second stage sets every figure. The least swing fell from 3.4 to 4.6 GHz in every run of all four frequencies on record (tt in `runs/model_cpu.md` and the three crossings in `runs/crossings.md`), as it does below a stage's free-running frequency, so the worst over the range lies at one of its ends and only the ends are run.

## Rotation detector reset

The reset is checked by `benches/rot_det.sp` (`make deck STEP=rot_det CORNER=tt`, schematic). It drives the same synthetic phases, loads them with rot_det's copies and the eight div_drv as in elvox_pll, and drives the first div2_cml from PH0's div_drv with the rest of the feedback divider behind it. RING_EN comes through 100 ohm with 50 ps edges. One 30 ns transient runs the ring forward at 4.0 GHz, stops it with RING_EN high, takes RING_EN low, raises it with the ring still stopped, restarts the ring forward and finally runs it reversed after another reset. ROT is read as a logic level in the last nanosecond of each segment.

| Segment (rot_det bench, schematic) | Wanted ROT | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| forward, 4.0 GHz | 1 | 1 | 1 | 1 |
| ring stopped, RING_EN high | 0 | 0 | 0 | 0 |
| RING_EN low | 0 | 0 | 0 | 0 |
| RING_EN high, ring still stopped | 0 | 0 | 0 | 0 |
| forward again | 1 | 1 | 1 | 1 |
| reversed, after a reset | 0 | 0 | 0 | 0 |

The first div2_cml divides PH0 by two in the forward segment at all three corners. With PH0 stopped it runs free at 2.181, 1.996 and 2.319 GHz at tt, ss_hot and ff_cold, which the ring check would count as 139.6, 127.7 and 148.4 Q4 edges in 64 cycles, inside its 96 to 160. Each run took 67 to 76 s of CPU (rot_det step at tt, ss_hot and ff_cold, with the offset on the second comparator). With unity mirrors in both comparators the tt run gave 1 with the ring stopped and RING_EN high, and ROT drifted up through 0.3 V within 4 ns after the reset was released with the ring stopped.


## Simulation notes

A divider whose two halves are exactly symmetric can stay at its balanced point in simulation, because nothing breaks the tie. A divider whose balanced state is stable will stay there on silicon too, so the divider step and the chain bench use no kick, and the divider must start from the small asymmetries of its loads and from rounding. The loop bench still injects a 30 fC kick into one output of each div2_cml, after that divider's clock has started.
